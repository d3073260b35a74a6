cacheref PSRR curve: supply gain to VREF from 1 Hz to 1 MHz, written for the datasheet
.include ../spice/cacheref.spice
.include trim_pins.inc
.param vdd=1.8

vsup vdd_src 0 dc {vdd} ac 1
rsup vdd_src vdd 10

xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 cacheref
cload vref 0 2p

* Working point, away from the dead and weak states
.nodeset v(vref)=0.6 v(xdut.xcore.a)=0.6 v(xdut.xcore.b)=0.6 v(xdut.xcore.eb)=0.55

.control
op
let ws_vref = v(vref)
let ws_r1 = v(xdut.xcore.b) - v(xdut.xcore.eb)
.include working.ctl
ac dec 20 1 1meg

* the psrr row's own figure, as a check that the curve is the row's sweep
.include psrr_measure.ctl

* frequency (Hz) and PSRR (dB), one point a line
let psrr_db = -db(v(vref)/v(vdd))
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata psrr_curve.txt psrr_db
.endc
.end
