* Supply-step excursion, read inside a .control block after the transient. The deck leaves
* ss_vref (VREF) in the transient plot, holds the first edge's time on t1_node and the end of
* the window (200 us after the last edge) on tend_node, and sets the variable ss_vop to VREF of
* a checked working-state DC point. Written so that a missing or NaN value lands in a failing
* branch; neither prints a figure.
let ss_t = time
let ss_n = length(ss_t)
let ss_t1 = v(t1_node)[0]
let ss_tend = v(tend_node)[0]
let ss_v = ss_vref
let ss_vdc = $ss_vop

* VREF before the first edge, and how far it moved from the DC point before then
let ss_tb = vecmax(ss_t*(ss_t le ss_t1))
let ss_v0 = vecmax(ss_v*(ss_t eq ss_tb))
let ss_lead = vecmax(abs(ss_v - ss_vdc)*(ss_t le ss_t1))

let ss_cover = (ss_t1 gt 0)*(ss_tend gt ss_t1)*(ss_t[ss_n - 1] ge ss_tend*(1 - 1e-6))
let ss_settled = (ss_v0 ge 0.5)*(ss_lead le 1e-3*ss_vdc)
if ss_cover eq 1
  if ss_settled eq 1
    let ss_in = (ss_t ge ss_t1)*(ss_t le ss_tend)
    let ss_dev = (ss_v - ss_v0)*ss_in
    let step_high_pct = 100*vecmax(ss_dev)/ss_v0
    let step_low_pct = 100*vecmin(ss_dev)/ss_v0
    let step_pct = 100*vecmax(abs(ss_dev))/ss_v0
    print step_pct
    print step_low_pct
    print step_high_pct
  else
    echo "Circuit failed: not settled before the first edge: VREF $&ss_v0 V, DC point $&ss_vdc V, moved $&ss_lead V"
  end
else
  echo "Error: the transient does not cover the window from the first edge to its end"
end
