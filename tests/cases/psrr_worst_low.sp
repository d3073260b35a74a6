psrr fixture: worst at 1 Hz
* vref = 0.01 vdd through a 3 Hz pole; vdd is half the source through the 10 Ohm divider.
* Worst in 1 Hz..1 kHz at 1 Hz: 40 + 10 log10(1 + 1/9) = 40.458 dB; below 1 Hz it is worse.
vsup src 0 dc 1.8 ac 1
rsup src vdd 10
rload vdd 0 10
e1 n1 0 vdd 0 0.01
r1 n1 vref 1k
c1 vref 0 {1/(6.283185307179586*1k*3)}
.control
set num_threads=1
ac dec 20 0.1 1meg
.include ../../benches/psrr_measure.ctl
.endc
.end
