cacheref trim switches: on-resistance of each closed switch
.include ../spice/cacheref.spice
* all bits low: every switch closed
.include trim_pins.inc
.param code=0
.param vdd=1.8

vsup vdd_src 0 dc {vdd}
rsup vdd_src vdd 10

* one cr_trim a switch; the switch under test carries 10 uA with its source lifted
* to 45 mV, where switch 4 sits when the segments below it are inserted
xt4 trim4 trim3 trim2 trim1 trim0 a4 b4 n42 n41 n40 vdd 0 cr_trim
vl4 b4 0 dc 0.045
it4 0 a4 dc 10u
xt3 trim4 trim3 trim2 trim1 trim0 n34 a3 b3 n31 n30 vdd 0 cr_trim
vl3 b3 0 dc 0.045
it3 0 a3 dc 10u
xt2 trim4 trim3 trim2 trim1 trim0 n24 n23 a2 b2 n20 vdd 0 cr_trim
vl2 b2 0 dc 0.045
it2 0 a2 dc 10u
xt1 trim4 trim3 trim2 trim1 trim0 n14 n13 n12 a1 b1 vdd 0 cr_trim
vl1 b1 0 dc 0.045
it1 0 a1 dc 10u
xt0 trim4 trim3 trim2 trim1 trim0 n04 n03 n02 n01 a0 vdd 0 cr_trim
it0 0 a0 dc 10u

.control
op
.include ron_measure.ctl
.endc
.end
