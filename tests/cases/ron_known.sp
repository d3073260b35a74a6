switch on-resistance arithmetic on ideal resistors
.param r4=20 r3=35 r2=25 r1=30 r0=22
vl4 b4 0 dc 0.045
vl3 b3 0 dc 0.045
vl2 b2 0 dc 0.045
vl1 b1 0 dc 0.045
r4 a4 b4 {r4}
r3 a3 b3 {r3}
r2 a2 b2 {r2}
r1 a1 b1 {r1}
r0 a0 0 {r0}
it4 0 a4 dc 10u
it3 0 a3 dc 10u
it2 0 a2 dc 10u
it1 0 a1 dc 10u
it0 0 a0 dc 10u
.control
op
.include ../../benches/ron_measure.ctl
.endc
.end
