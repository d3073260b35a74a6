cacheref loop: Tian probe between the amplifier output and the mirror gate
.include ../spice/cacheref.spice
.include trim_pins.inc
.param vdd=1.8
.param u=1

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1

xdut vdd 0 vref gamp gmir trim4 trim3 trim2 trim1 trim0 cacheref_core
cload vref 0 2p

* Probe: series source and shunt current at gamp
vi gamp gmir dc 0 ac {u}
ii 0 gamp dc 0 ac {1-u}

* Working point, away from the dead and weak states
.nodeset v(vref)=0.6 v(xdut.a)=0.6 v(xdut.b)=0.6 v(xdut.eb)=0.55

.control
op
let ws_vref = v(vref)
let ws_r1 = v(xdut.b) - v(xdut.eb)
.include working.ctl
.include loop_measure.ctl
.endc
.end
