cacheref supply step: 100 mV steps with 1 us edges on the settled macro
.include ../spice/cacheref.spice
.include trim_tied.inc
.param vdd=1.8
.param tedge=1u
.param thold=200u

* A pair of edges steps down and back wherever vdd - 0.1 V stays in the supply range, and a
* second pair up and back wherever vdd + 0.1 V does; a pair the range forbids stays flat.
.param sdown={(vdd - 0.1 >= 1.62 - 1m) ? 0.1 : 0}
.param sup={(vdd + 0.1 <= 1.98 + 1m) ? 0.1 : 0}
.param t1=20u
.param t2={t1 + tedge + thold}
.param t3={t2 + tedge + thold}
.param t4={t3 + tedge + thold}
.param tend={t4 + tedge + thold}

* supply through 10 Ohm
vsup vdd_src 0 dc {vdd} pwl(0 {vdd} {t1} {vdd} {t1 + tedge} {vdd - sdown} {t2} {vdd - sdown}
+ {t2 + tedge} {vdd} {t3} {vdd} {t3 + tedge} {vdd + sup} {t4} {vdd + sup} {t4 + tedge} {vdd})
rsup vdd_src vdd 10

xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 cacheref
cload vref 0 2p

* carry the first edge and the end of the window into the control block
vt1 t1_node 0 {t1}
vtend tend_node 0 {tend}

.nodeset v(vref)=0.6 v(xdut.g)={vdd-0.75} v(xdut.xcore.a)=0.65 v(xdut.xcore.b)=0.7
+ v(xdut.xcore.eb)=0.64

.control
op
let ws_vref = v(vref)
let ws_r1 = v(xdut.xcore.b) - v(xdut.xcore.eb)
.include working.ctl
set ss_vop = $&ws_vref
let ss_tstop = v(tend_node)

tran 0.1u $&ss_tstop
let ss_vref = v(vref)
.include supply_step_measure.ctl

* time (s), VDD and VREF (V) for the datasheet's curve
set wr_singlescale
set wr_vecnames
option numdgt=7
let ss_vdd = v(vdd)
wrdata supply_step_curve.txt ss_vdd ss_vref
.endc
.end
