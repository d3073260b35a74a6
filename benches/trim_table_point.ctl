* One code of the trim table, read after its transient. The deck leaves tr_v (VREF) and
* tr_r1v (the drop across R1) in the transient plot and the code in tt_k. VREF at the end
* must have moved by at most 10 uV after 300 us, over 0.5 V with 40 mV across R1, in a
* run that reached 400 us; otherwise the run stops before any figure is printed.
* The plot's name is left in tr_plot, since $& would round VREF to six digits.
let tr_t = time
let tr_n = length(tr_t)
let tr_late = tr_t ge 300e-6
let tr_pp = vecmax(tr_v - 10*(1 - tr_late)) - vecmin(tr_v + 10*(1 - tr_late))
let tr_vend = tr_v[tr_n - 1]
let tr_r1 = tr_r1v[tr_n - 1]
let tr_end = tr_t[tr_n - 1]
let tr_ok = (tr_end ge 399.6e-6) * (tr_pp le 10e-6) * (tr_vend ge 0.5) * (tr_r1 ge 0.04)
if tr_ok eq 1
  set tr_plot = $curplot
else
  echo "Circuit failed: code $&tt_k: VREF $&tr_vend V, moving $&tr_pp V after 300 us, R1 drop $&tr_r1 V, end $&tr_end s"
  quit
end
