cacheref start-up with an emulated amplifier input error
.include ../spice/cacheref.spice
.include trim_pins.inc
.param vdd=1.8
.param tramp=10u

* Input error of at least 3 sigma. Sized on the first cut: amplifier offset 0.6 mV and the
* M1/M2 ratio error e I Z_B (sigma(e) 1.36 % from 100 draws at 0.88 uA, Z_B 160 k, 1.96 mV),
* 2.05 mV together. The mirror devices are now six times larger (about 0.8 mV) and the lvt
* load puts the amplifier near 0.76 mV, about 1.1 mV together, so 6 mV was over 5 sigma; the
* buffered compensation raised the amplifier's sigma to 1.72 mV (3.5 sigma), and revision B's
* lower currents brought it to 1.15-1.19 mV (amp_offset bench, doc/model_records.md), so 6 mV
* is about 5 sigma of the amplifier alone.
* A positive vos lifts INP over B, so the amplifier reads too much current and leans
* towards the weak state; a negative one the other way.
.param vos=6m

* the core of cacheref_core, with vos in series with INP and the loop closed at G;
* its wiring must follow cacheref_core, since the product has no test switch for this
.subckt cacheref_os VDD VSS VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xmir VDD G A B VREF TAIL C cr_mirror
vos BOS B dc {vos}
xamp BOS A TAIL G VDD VSS cr_amp
xpnp A EB C VSS cr_pnp8
xres A B C EB VREF S4 S3 S2 S1 S0 VSS cr_res
xtrim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 S4 S3 S2 S1 S0 VDD VSS cr_trim
xsu VREF G B VDD VSS cr_startup
xfilt VREF VSS cr_filter
xwire G G TAIL VSS cacheref_wires
.ends

vsup vdd_src 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsup vdd_src vdd 10

xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 cacheref_os
cload vref 0 2p

* carry tramp and vos into the control block
vtramp tramp_node 0 {tramp}
vvos vos_node 0 {vos}

.nodeset v(vref)=0.6 v(xdut.g)={vdd-0.75} v(xdut.a)=0.65 v(xdut.b)=0.7 v(xdut.eb)=0.64

.control
op
* The loop holds B at A - vos, so the drop across R1 is VT ln 8 - vos (39 mV at -20 C
* with vos = 6 mV). The checks are made on the drop without the emulated error.
let su_vos = v(vos_node)
let ws_vref = v(vref)
let ws_r1 = v(xdut.b) - v(xdut.eb) + su_vos
.include working.ctl
set su_final = $&ws_vref

let su_tstop = v(tramp_node) + 400e-6
tran 0.1u $&su_tstop
let su_vdd = v(vdd)
let su_vref = v(vref)
let su_r1 = v(xdut.b) - v(xdut.eb) + op1.su_vos
.include startup_measure.ctl
.endc
.end
