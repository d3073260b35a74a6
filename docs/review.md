# Review findings and the runs that cover them

Findings D1 to D10 come from the review of the plan held before any circuit existed. Each line
names the test or run in this project that shows the finding handled, and what that run gave.
Figures are from the schematic (no block is drawn yet), from `signoff run` or `signoff sim` on
signoff/cacheref.toml, unless a line says otherwise. The second review's cases are in
doc/design_review.rst.

| finding | test or run | result |
|---|---|---|
| D1 PSRR lost to the Miller injection | psrr row at every corner; a run at tt with the replica capacitor left out, on a copy outside the project | 56.2-58.4 dB over corners, 51.7 dB at ss, 85 C (docs/crossings.md); the run without the replica was made before the replica's bias was doubled: 24.2 dB at tt without it, 54.9 dB with it |
| D2 slope of the kit's pnp | tempco_typical and trimmed_tempco rows (R2/R1 = 10.74, R3/R2 = 0.49 from a core sweep at tt) | 15.4-17.6 ppm/C nominal at the three corners, 39.9 ppm/C worst of 60 samples; docs/vref_temp.png |
| D3 five poles, phase margin | phase_margin row at every corner, slow_cold first | 69.2 deg at slow_cold (UGB 58 kHz), 64.9 at tt, 61.4 at fast_hot (UGB 55 kHz) |
| D4 working state accepted a weak state | tests/test_working_state.py: a weak-state point (A = B = 0.45 V, VREF 0.22 V) fails, each condition alone fails, a missing value fails, a working point passes; every bench with a DC point includes benches/working.ctl | passes |
| D5 Miller right-half-plane zero | phase_margin row; a loop run at slow_cold without Rz, on a copy | made before the replica's bias was doubled: 47.7 deg without Rz, 72.8 deg with it |
| D6 M1/M2 ratio error through the loop gain | trim_in_range and trimmed_tempco rows, 20 samples at each corner | in range in all 60 samples after the mirror was enlarged (docs/failures.md) |
| D7 channel-length modulation of M3 | model_agreement row; a cr_mirror bench of I3/I1 against VSD | not yet: the model and the mirror bench are not built (signoff/pending); M1-M3 use L = 2 x 10 um for an Early voltage of 300-400 V |
| D8 trimmed error from Ron and the step estimate | tests/test_trim.py (known answers with a nonzero Ron, both ends of the range, out of range); trim_switch_ron row (benches/ron.sp); trimmed_accuracy row; the trim bench prints pred_err_pct | Ron at most 34.4 Ohm (ss, 1.62 V, 85 C); trimmed error at most 0.264 %; prediction within 0.04 % of the measured residual |
| D9 tempco budget split | trimmed_tempco row | met (39.9 ppm/C worst); the model's breakdown by source is not built |
| D10 noise budget | noise_1k stretch row | 1.91 uV/rtHz worst; the model's noise estimate is not built |
