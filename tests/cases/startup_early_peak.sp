start-up measurement: a peak before VDD is in range
* supply ramp 0 to 1.8 V in 10 us, 1.62 V at 9 us; R1 carries 54 mV
vsup vdd_src 0 dc 1.8 pwl(0 0 10u 1.8)
rsup vdd_src vdd 10
rload vdd 0 1meg
vb b 0 dc 0.658 pwl(0 0 10u 0.658)
veb eb 0 dc 0.604 pwl(0 0 10u 0.604)
rr1 b eb 127k
* final 0.600 V from the DC value; a peak of 0.9 V at 4 us, before VDD reaches 1.62 V, and 0.6 V from 8 us: no overshoot once
* VDD is in range, settled before it
vr vref_src 0 dc 0.6 pwl(0 0 4u 0.9 8u 0.6)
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
