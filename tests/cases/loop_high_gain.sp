loop fixture: A = 1e9 with one pole in the sweep, must fail
* |T| = 1 near 1 THz, far above the sweep
.param u=1
e1 n1 0 0 gmir 1e9
r1 n1 n2 1k
c1 n2 0 {1/(6.283185307179586*1k*1k)}
e2 n3 0 n2 0 1
r2 n3 gamp 1k
c2 gamp 0 {1/(6.283185307179586*1k*1e15)}
vi gamp gmir dc 0 ac {u}
ii 0 gamp dc 0 ac {1-u}
.control
set num_threads=1
.include ../../benches/loop_measure.ctl
.endc
.end
