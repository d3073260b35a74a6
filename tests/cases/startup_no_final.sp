start-up measurement: no DC point, so no final value to settle to
* supply ramp 0 to 1.8 V in 10 us, 1.62 V at 9 us; R1 carries 54 mV
vsup vdd_src 0 dc 1.8 pwl(0 0 10u 1.8)
rsup vdd_src vdd 10
rload vdd 0 1meg
vb b 0 dc 0.658 pwl(0 0 10u 0.658)
veb eb 0 dc 0.604 pwl(0 0 10u 0.604)
rr1 b eb 127k
vr vref_src 0 dc 0.6 pwl(0 0 20u 0.7 60u 0.7 70u 0.6)
rr vref_src vref 1
cr vref 0 1f
.control
set num_threads=1
tran 0.1u 409u
let su_vdd = v(vdd)
let su_vref = v(vref)
let su_r1 = v(b) - v(eb)
.include ../../benches/startup_measure.ctl
.endc
.end
