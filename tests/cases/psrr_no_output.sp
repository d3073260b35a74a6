psrr fixture: no vref node, so the measurement has no input and must fail
vsup src 0 dc 1.8 ac 1
rsup src vdd 10
rload vdd 0 10
e1 n1 0 vdd 0 0.01
r1 n1 out 1k
c1 out 0 {1/(6.283185307179586*1k*3)}
.control
set num_threads=1
ac dec 20 0.1 1meg
.include ../../benches/psrr_measure.ctl
.endc
.end
