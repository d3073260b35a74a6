psrr fixture: worst at 1 kHz
* vref = vdd through a 30 kHz high-pass; vdd is half the source through the 10 Ohm divider.
* Worst in 1 Hz..1 kHz at 1 kHz: 20 log10(30) + 10 log10(1 + 1/900) = 29.547 dB; above it is worse.
vsup src 0 dc 1.8 ac 1
rsup src vdd 10
rload vdd 0 10
c1 vdd vref {1/(6.283185307179586*1k*30k)}
r1 vref 0 1k
.control
set num_threads=1
ac dec 20 0.1 1meg
.include ../../benches/psrr_measure.ctl
.endc
.end
