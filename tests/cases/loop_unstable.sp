loop fixture: A = 990, poles at 1 kHz, 30 kHz and 100 kHz
* By hand: |T| = 1 at 132.2 kHz, phase -219.7 deg, so PM = -39.7 deg (unstable)
.param u=1
e1 n1 0 0 gmir 990
r1 n1 n2 1k
c1 n2 0 {1/(6.283185307179586*1k*1k)}
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 {1/(6.283185307179586*1k*30k)}
e3 n5 0 n4 0 1
r3 n5 gamp 1k
c3 gamp 0 {1/(6.283185307179586*1k*100k)}
vi gamp gmir dc 0 ac {u}
ii 0 gamp dc 0 ac {1-u}
.control
set num_threads=1
.include ../../benches/loop_measure.ctl
.endc
.end
