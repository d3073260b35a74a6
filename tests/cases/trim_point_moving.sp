Trim table point: VREF still moves 20 uV after 300 us
vr vref 0 pwl(0 0 10u 0.3 60u 0.61 120u 0.59876543 300u 0.59876543 400u 0.59878543)
vb b 0 pwl(0 0 10u 0.65)
veb eb 0 pwl(0 0 10u 0.595)
.control
set num_threads=1
let tt_k = 7
tran 0.1u 400u
let tr_v = v(vref)
let tr_r1v = v(b) - v(eb)
.include ../../benches/trim_table_point.ctl
setplot const
let trim_point_uv = 1e6*({$tr_plot}.tr_vend - 0.598)
print trim_point_uv
.endc
.end
