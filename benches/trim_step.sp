cacheref trim step: VREF at codes 0 and 31 and at the nominal code, 27 C and 1.8 V
* Each code is a transient from the supply ramp with the tester's meter on VREF, as in the trim
* bench; benches/trim_table_point.ctl checks that VREF has settled in the working state.
.include ../spice/cacheref.spice
.option noinit
.param vdd=1.8

* supply through 1 Ohm, ramped from zero
vsup vdd_src 0 pwl(0 0 10u {vdd})
rsup vdd_src vdd 1

xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 cacheref
cload vref 0 2p

* tester's meter on VREF: 5 GOhm and 0.1 nA leakage
rmeter vref 0 5e9
imeter vref 0 0.1n

.include trim_pins.inc

.save v(vref) v(xdut.xcore.b) v(xdut.xcore.eb)

.control
let ts_v0 = 0
let ts_v31 = 0
let ts_vnom = 0

* the two end codes
let tt_k = 0
while tt_k lt 32
  alterparam code = $&tt_k
  reset
  tran 0.5u 400u
  let tr_v = v(vref)
  let tr_r1v = v(xdut.xcore.b) - v(xdut.xcore.eb)
  .include trim_table_point.ctl
  setplot const
  if tt_k eq 0
    let ts_v0 = {$tr_plot}.tr_vend
  else
    let ts_v31 = {$tr_plot}.tr_vend
  end
  destroy all
  let tt_k = tt_k + 31
end

* the nominal code from their line, then its VREF
.include trim_step_measure.ctl
let tt_k = ts_knom
alterparam code = $&tt_k
reset
tran 0.5u 400u
let tr_v = v(vref)
let tr_r1v = v(xdut.xcore.b) - v(xdut.xcore.eb)
.include trim_table_point.ctl
setplot const
let ts_vnom = {$tr_plot}.tr_vend
.include trim_step_measure.ctl
.endc
.end
