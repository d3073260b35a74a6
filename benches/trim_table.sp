cacheref trim table: VREF at 27 C and 1.8 V for each code, as the trim bench measures it
* Run at tt without mismatch. Each code is a transient from the supply ramp with the tester's
* meter on VREF, as in cacheref/trimbench.py, so the codes that both visit read alike.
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
let tt_vref = vector(32)*0
let tt_k = 0
while tt_k lt 32
  alterparam code = $&tt_k
  reset
  tran 0.1u 400u
  let tr_v = v(vref)
  let tr_r1v = v(xdut.xcore.b) - v(xdut.xcore.eb)
  .include trim_table_point.ctl
  setplot const
  let tt_vref[tt_k] = {$tr_plot}.tr_vend
  let tt_now = tt_vref[tt_k]
  echo "code $&tt_k: VREF $&tt_now V"
  destroy all
  let tt_k = tt_k + 1
end

* code and VREF (V), one code a line
setplot new
let code = vector(32)
let vref = const.tt_vref
setscale code
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata trim_table.txt vref
let vref_code0 = vref[0]
let vref_code31 = vref[31]
print vref_code0 vref_code31
.endc
.end
