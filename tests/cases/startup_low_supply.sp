start-up measurement: the supply stops at 1.5 V and never reaches 1.62 V
vsup vdd_src 0 dc 1.5 pwl(0 0 10u 1.5)
rsup vdd_src vdd 10
rload vdd 0 1meg
vb b 0 dc 0.658 pwl(0 0 10u 0.658)
veb eb 0 dc 0.604 pwl(0 0 10u 0.604)
rr1 b eb 127k
vr vref_src 0 dc 0.6 pwl(0 0 20u 0.6)
rr vref_src vref 1
cr vref 0 1f
.control
set num_threads=1
op
let ws_vref = v(vref)
let ws_r1 = v(b) - v(eb)
.include ../../benches/working.ctl
set su_final = $&ws_vref
tran 0.1u 409u
let su_vdd = v(vdd)
let su_vref = v(vref)
let su_r1 = v(b) - v(eb)
.include ../../benches/startup_measure.ctl
.endc
.end
