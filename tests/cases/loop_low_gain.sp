loop fixture: A = 0.5, never reaches unity gain, must fail
* |T| is below 1 at every frequency
.param u=1
e1 n1 0 0 gmir 0.5
r1 n1 n2 1k
c1 n2 0 {1/(6.283185307179586*1k*1k)}
e2 n3 0 n2 0 1
r2 n3 gamp 1k
c2 gamp 0 {1/(6.283185307179586*1k*100k)}
vi gamp gmir dc 0 ac {u}
ii 0 gamp dc 0 ac {1-u}
.control
set num_threads=1
.include ../../benches/loop_measure.ctl
.endc
.end
