start-up measurement: overshoot smaller than the dip that follows it
* supply ramp 0 to 1.8 V in 10 us, 1.62 V at 9 us; R1 carries 54 mV
vsup vdd_src 0 dc 1.8 pwl(0 0 10u 1.8)
rsup vdd_src vdd 10
rload vdd 0 1meg
vb b 0 dc 0.658 pwl(0 0 10u 0.658)
veb eb 0 dc 0.604 pwl(0 0 10u 0.604)
rr1 b eb 127k
* final 0.600 V from the DC value; peak 0.63 V (+5 %) after VDD is in range, then a deeper dip to 0.45 V (-25 %); the band's
* lower edge is last crossed at 69.6 us
vr vref_src 0 dc 0.6 pwl(0 0 20u 0.63 30u 0.63 40u 0.45 60u 0.45 70u 0.6)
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
