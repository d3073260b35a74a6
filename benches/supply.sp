cacheref supply current: idle current after a 10 us supply ramp
.include ../spice/cacheref.spice
.include trim_pins.inc
.param vdd=1.8

* supply through 1 Ohm, ramped from zero
vsup vdd_src 0 pwl(0 0 10u {vdd})
rsup vdd_src vdd 1

xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 cacheref
cload vref 0 2p

.control
tran 0.1u 400u
meas tran idd_a avg i(vsup) from=350u to=400u
meas tran ws_vref find v(vref) at=400u
meas tran vref_pp pp v(vref) from=350u to=400u
if vref_pp gt 1m
  echo "Circuit failed: VREF still moves by $&vref_pp V over the averaging window"
  quit
end
meas tran vb find v(xdut.xcore.b) at=400u
meas tran veb find v(xdut.xcore.eb) at=400u
let ws_r1 = vb - veb
.include working.ctl
let idd_ua = -1e6*idd_a
print idd_ua
.endc
.end
