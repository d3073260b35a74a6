* Trim step, read inside a .control block. The deck sets ts_v0 and ts_v31 (VREF at codes 0
* and 31) and, once it has measured the nominal code that this file first picks from them,
* ts_vnom. With ts_vnom still unset (0) it only picks ts_knom, the code whose VREF on the
* straight line between the end codes lies nearest 0.600 V; otherwise it prints the step,
* (VREF(31) - VREF(0)) / 31, in % of VREF at that code.
* A falling or missing end code, a nominal code outside 0-31, or a nominal VREF more than
* two steps off the line stops the run before any figure is printed.
let ts_step = (ts_v31 - ts_v0)/31
let ts_ok = (ts_step gt 0.5e-3)*(ts_step lt 20e-3)*(ts_v0 gt 0.3)
if ts_ok ne 1
  echo "Circuit failed: no trim step: VREF $&ts_v0 V at code 0, $&ts_v31 V at code 31"
  quit
end
let ts_knom = floor((0.6 - ts_v0)/ts_step + 0.5)
if (ts_knom lt 0) or (ts_knom gt 31)
  echo "Circuit failed: the nominal code $&ts_knom lies outside 0-31"
  quit
end
if ts_vnom ne 0
  let ts_line = ts_v0 + ts_knom*ts_step
  if abs(ts_vnom - ts_line) gt 2*ts_step
    echo "Circuit failed: VREF $&ts_vnom V at code $&ts_knom, the end codes' line gives $&ts_line V"
    quit
  end
  let trim_step_pct = 100*ts_step/ts_vnom
  let nominal_code = ts_knom
  print trim_step_pct nominal_code
end
