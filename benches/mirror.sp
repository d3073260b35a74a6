cacheref cr_mirror: I2/I1, I3/I1 and I5/I1 against VSD, one sample a run
* The gate is set where M1 carries the core's branch current at tt (0.76 uA, VREF over R3 at
* code 22, revision B) with its drain at V_A (0.65 V); M2's and M5's drains sit at V_A (C is
* some 17 mV above A in the core, 0.006 % of M5's current on the L 20 stack) and M3's at V_A
* and dv either side.
.param va=0.65
vsup vdd 0 dc {vdd}
xdut vdd g a b vref tail c cr_mirror
vg g 0 dc 0.5
vm1 a 0 dc {va}
vm2 b 0 dc {va}
vm3 vref 0 dc {va}
vm5 c 0 dc {va}
vtail tail 0 dc 1.0

.control
let iref = 0.76u
dc vg 0.1 1.4 2m
let sweep_x = v(g)
let sweep_y = i(vm1) - iref
.include crossing.ctl
alter vg dc = $&cross_x

* one plot: M3's drain dv below, at and above the others' level
dc vm3 0.56 0.76 0.1
let dv = 0.1
let i1 = i(vm1)[1]
let i2 = i(vm2)[1]
let i3 = i(vm3)[1]
let i5 = i(vm5)[1]
let i1_low = i(vm1)[0]
let i3_low = i(vm3)[0]
let i1_high = i(vm1)[2]
let i3_high = i(vm3)[2]
.include mirror_measure.ctl
.endc
.end
