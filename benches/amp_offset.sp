cacheref cr_amp: input offset as the core loads it, one sample a run
* cr_amp sits on the gate of a cr_mirror as in the core: M0 is its stage-2 load and M4 feeds
* its tail. The gate is held by vg where M1 carries the core's branch current at tt (0.76 uA,
* revision B) with its drain at V_A (0.65 V), so that M4's tail current is the core's; M5's
* drain C is held at V_A too. The offset is INP - INN at which stage 2 sinks exactly M0's
* current and vg supplies nothing. Holding the gate breaks the loop from stage 2 through M4
* back to the tail, which open on its own has two stable states.
.param va=0.65
vsup vdd 0 dc {vdd}
xmir vdd g a b vref tail c cr_mirror
xdut inp inn tail g vdd 0 cr_amp
vg g 0 dc 0.5
vinn inn 0 dc {va}
vos inp inn dc 0
vm1 a 0 dc {va}
vm2 b 0 dc {va}
vm3 vref 0 dc 0.6
vm5 c 0 dc {va}

.control
let iref = 0.76u
dc vg 0.1 1.4 2m
let sweep_x = v(g)
let sweep_y = i(vm1) - iref
.include crossing.ctl
alter vg dc = $&cross_x

* vg carries M0's current less what stage 2 sinks
dc vos -10m 10m 0.1m
let sweep_x = v(inp) - v(inn)
let sweep_y = i(vg)
.include crossing.ctl
let lo = cross_x - 0.2m
let hi = cross_x + 0.2m
dc vos $&lo $&hi 2u
let sweep_x = v(inp) - v(inn)
let sweep_y = i(vg)
.include crossing.ctl
let vos_mv = 1000*cross_x
print vos_mv
.endc
.end
