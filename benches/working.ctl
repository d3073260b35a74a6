* Working-state check, read inside a .control block after the deck has set
* ws_vref (VREF) and ws_r1 (the drop across R1) at the DC point that it uses.
* The weak and dead states reach 0.32 V at most and carry almost nothing in R1. VREF's bar
* is 0.45 V: with the curvature branch the error gain is 9, and code 0 with a 6 mV input
* error sits at 0.49 V in the working state.
* The test is written so that a missing or NaN value lands in the failing branch.
* A failed point is the circuit's failure, not the bench's: the run stops before
* any figure is printed, so the row has no value and fails.
let ws_ok = (ws_vref ge 0.45) * (ws_r1 ge 0.04)
if ws_ok eq 1
  echo "working state: VREF = $&ws_vref V, R1 drop = $&ws_r1 V"
else
  echo "Circuit failed: not the working state: VREF = $&ws_vref V, R1 drop = $&ws_r1 V"
  quit
end
