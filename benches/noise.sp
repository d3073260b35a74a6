cacheref noise: output noise density of VREF at 1 kHz
.include ../spice/cacheref.spice
.include trim_pins.inc
.param vdd=1.8

vsup vdd_src 0 dc {vdd} ac 0
rsup vdd_src vdd 1

xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 cacheref
cload vref 0 2p

* Working point, away from the dead and weak states
.nodeset v(vref)=0.6 v(xdut.xcore.a)=0.6 v(xdut.xcore.b)=0.6 v(xdut.xcore.eb)=0.55

.control
op
let ws_vref = v(vref)
let ws_r1 = v(xdut.xcore.b) - v(xdut.xcore.eb)
.include working.ctl

* The default sparse solver: KLU breaks .noise. The summary argument keeps each device's share.
noise v(vref) vsup lin 1 1k 1k 1
setplot noise1
let vn_1k_uv = 1e6*onoise_spectrum

* The poly resistors must be noisy: read the thermal share of one unit of the drawn cr_res
* (x0 of its extraction; cr_amp holds no resistor since Rz went)
let res_noise_ok = 0
let res_noise_nv = 1e9*onoise_r.xdut.xcore.xres.x0.x0.rbody_thermal
let res_noise_ok = res_noise_nv gt 0
if res_noise_ok eq 1
  print vn_1k_uv
  print res_noise_nv
else
  echo "Error: the res_high_po unit xres.x0 shows no thermal noise"
end
.endc
.end
