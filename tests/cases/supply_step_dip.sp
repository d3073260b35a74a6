supply-step measurement: a 2 % dip after the first edge and a 1 % peak later
* VREF 0.600 V before the first edge at 20 us; the window ends at 862 us
vt1 t1_node 0 20u
vtend tend_node 0 862u
vr vref_src 0 dc 0.6 pwl(0 0.6 20u 0.6 25u 0.588 30u 0.6 240u 0.6 245u 0.606 250u 0.6)
rr vref_src vref 1
cr vref 0 1f
.control
set num_threads=1
op
let ws_vref = v(vref)
set ss_vop = $&ws_vref
tran 0.1u 862u
let ss_vref = v(vref)
.include ../../benches/supply_step_measure.ctl
.endc
.end
