cacheref start-up curve: VDD and VREF after a supply ramp from zero, written for the datasheet
.include ../spice/cacheref.spice
.include trim_pins.inc
.param vdd=1.8
.param tramp=10u

* supply through 10 Ohm; the dc value serves the working-state point only
vsup vdd_src 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup vdd_src vdd 10

xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 cacheref
cload vref 0 2p

* carries tramp into the control block
vtramp tramp_node 0 {tramp}

* Guess for the DC point. The transient starts from VDD = 0, where nodesets do not matter.
.nodeset v(vref)=0.6 v(xdut.g)={vdd-0.75} v(xdut.xcore.a)=0.65 v(xdut.xcore.b)=0.7
+ v(xdut.xcore.eb)=0.64

.control
op
let ws_vref = v(vref)
let ws_r1 = v(xdut.xcore.b) - v(xdut.xcore.eb)
.include working.ctl
set su_final = $&ws_vref

* 400 us after the ramp ends, as the startup bench
let su_tstop = v(tramp_node) + 400e-6
tran 0.1u $&su_tstop
let su_vdd = v(vdd)
let su_vref = v(vref)
let su_r1 = v(xdut.xcore.b) - v(xdut.xcore.eb)

* the startup row's figure, as a check that the curve is the row's transient
.include startup_measure.ctl

* time (s), VDD and VREF (V), one point a line
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata startup_curve.txt su_vdd su_vref
.endc
.end
