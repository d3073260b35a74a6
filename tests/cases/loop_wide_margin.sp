loop fixture: A = 990, poles at 1 kHz and 10 MHz
* By hand: |T| = 1 at 985.2 kHz, phase -95.6 deg, so PM = 84.4 deg
.param u=1
e1 n1 0 0 gmir 990
r1 n1 n2 1k
c1 n2 0 {1/(6.283185307179586*1k*1k)}
e2 n3 0 n2 0 1
r2 n3 gamp 1k
c2 gamp 0 {1/(6.283185307179586*1k*10meg)}
vi gamp gmir dc 0 ac {u}
ii 0 gamp dc 0 ac {1-u}
.control
set num_threads=1
.include ../../benches/loop_measure.ctl
.endc
.end
