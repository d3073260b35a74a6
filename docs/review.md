# Review findings and the runs that cover them

Findings D1 to D10 come from the review of the plan held before any circuit existed. Each line
names the test or run in this project that shows the finding handled, and what that run gave.
Figures are from the schematic (no block is drawn yet) unless a line says otherwise.

| finding | test or run | result |
|---|---|---|
| D1 PSRR lost to the Miller injection | psrr row at every corner (`signoff run`); recorded run at tt with Cc' left out | PENDING |
| D2 slope of the kit's pnp | tempco_typical and trimmed_tempco rows; VREF(T) sweep at tt | PENDING |
| D3 five poles, phase margin | phase_margin row at every corner, slow_cold first | PENDING |
| D4 working state accepted a weak state | tests/test_working_state.py: a weak-state point (A = B = 0.45 V, VREF 0.22 V) fails, each condition alone fails, a missing value fails, a working point passes; every bench includes benches/working.ctl | passes |
| D5 Miller right-half-plane zero | phase_margin row; recorded loop run at slow_cold without Rz | PENDING |
| D6 M1/M2 ratio error through the loop gain | trim_in_range and trimmed_tempco rows, 20 samples at each corner | PENDING |
| D7 channel-length modulation of M3 | model_agreement row; a cr_mirror bench of I3/I1 against VSD | not yet: the Python model is not built (signoff/pending) |
| D8 trimmed error from Ron and the step estimate | tests/test_trim.py (known answers with a nonzero Ron); benches/ron.sp (trim_switch_ron row); trimmed_accuracy row; the trim bench prints pred_err_pct | PENDING |
| D9 tempco budget split | trimmed_tempco row | PENDING; the model's breakdown by source is not built |
| D10 noise budget | noise_1k stretch row | PENDING; the model's noise estimate is not built |
