Design review of cacheref
=========================

Findings D1 to D10 come from the review of the plan held before any circuit existed; R1 to R7
from the review of the first cut and of the plan for the drawn core and the model; the four
rows after R7 from a second reading of the plan and the specification; S1 to S6 from the review
of the specification as built and of the plan for the stages after it. U1 to U8 come from the review
of revision B as built and of the plan for revision C and the drawn macro. Each row gives the failing
case, its severity, the fix that went in (or the reason for none) and the test or run that
covers it, with what that run gave. Every row's covering part is built, except those of S4, S5,
U4 and U5 and the drawn half of S3, which belong to the drawing stage, and those of U1 to U3,
which are open; all are listed in signoff/pending.

The runs named below:

- **Run S**: ``signoff run signoff/cacheref.toml`` on commit ff94ed8, five corners, 20
  mismatch samples a corner on the trim rows. cr_pnp8 and cr_res ran extracted from their
  layouts (capacitance); cr_mirror, cr_amp, cr_trim, cr_startup and cr_filter ran from their
  schematics. signoff prints such a figure as "on the schematic", since some blocks are
  schematics; the rows marked "(extracted core)" in the limits ran on the extracted arrays.
- **Run V**: ``make review-runs`` on ff94ed8 (doc/review_runs.md): the design and one patched
  copy for each of D1 and D5, through ``signoff sim`` with the same extracted arrays.
- **Run P** and **Run Q**: ``signoff run signoff/cr_pnp8.toml`` and
  ``signoff run signoff/cr_res.toml`` on ff94ed8 (extracted layouts).
- **Run F**: ``signoff sim signoff/cacheref.toml supply --corner skew_fs_cold --at vdd=1.62,1.8
  --at temp=-20,27`` on ff94ed8.
- **Run X**: ``make crossings``, recorded with its commit in doc/crossings.md.
- **Run T**: ``signoff run signoff/cacheref.toml`` on commit 48b3ed3, with the model bench,
  its row model_agreement and the model's planted fault: SIGNOFF PASS (the stretch row
  noise_1k missed, which gates nothing). No file of the circuit changed from ff94ed8, and every
  row that Run S has gave the same figure in Run T.
- **Run U**: ``signoff run signoff/cacheref.toml`` on commit d01877b, after the supply-step
  repair (S1): the same five corners and samples as Run S, with the own rows supply_step and
  startup_margin and the planted fault compensation_on_x.
- **Run B**: ``signoff run signoff/cacheref.toml`` on commit 69bca77, revision B (the
  curvature-corrected core, S2 and S3): the same five corners and samples, with the own row
  tempco_curvature and the planted fault bias_m5_double. SIGNOFF OPEN, only startup_margin open.
- **Run K**: ``make fit`` (``signoff sim signoff/cacheref.toml fit --corner tt --schematic``)
  on 69bca77's circuit: the model's fit of eta, the R4 rule and the search over R1, R4 and M5.
- **Run W**: ``make review-runs`` on commit f7c50bc (doc/review_runs.md): the design and a
  copy with the Miller capacitor's far plate back on X.
- **Run M**: ``make model-records`` on commit 9722dcb (doc/model_records.md): block mismatch
  sigmas from 20 samples of each block bench a corner, then 1,000 model parts a corner, each
  trimmed by the product procedure.
- **Run C**: ``signoff run`` on every configuration on commit 73a861e, the trim step of revision
  C (R2a and R2b 62 1/2 units, R1 6, R3 fixed 29 1/2) with the own row trim_step; cr_res
  redrawn, the amplifier and start-up of revision B.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - D1. PSRR at 1 kHz near 31 dB: the Miller Cc from X to the mirror gate, which follows
       VDD, injects a supply current into the ground-referred stage-1 output X.
     - serious
     - Replica Cc/2 from VDD into its own 53 nA diode, mirrored 1:2 onto X, so it pulls the
       same current out of X and the loop never sees it (the plan's replica into the load
       mirror cost 24 degrees of margin: doc/failures.md). Miller compensation kept. Since S1
       the Miller capacitor's far plate sits on S, a VDD-referred node, so no supply current
       reaches X and the replica is gone.
     - psrr row at every corner, Run S: 52.45 dB (skew_sf_hot) to 56.05 dB. Run V at tt:
       54.67 dB with the replica, 23.17 dB with it left out. With the buffer, Run U:
       52.49 dB (slow_cold) to 56.35 dB; Run W at tt: 55.06 dB with the buffer, 23.03 dB with the far plate back on X.
   * - D2. Trimmed tempco near 180-194 ppm/C: R2/R1 = 9.5 does not cancel the slope of the
       kit's W3p40 pnp, and trim scales R3 only.
     - serious
     - R2/R1 = 10.74 and R3/R2 = 0.49, fitted on a core temperature sweep at tt.
     - tempco_typical (stretch) 17.54 ppm/C at tt and trimmed_tempco 36.38 ppm/C worst of
       100 samples (slow_cold, sample 11), Run S; doc/vref_temp.png from Run S.
   * - D3. Phase margin 37-46 degrees at a UGB of 100 kHz: five poles in the loop.
     - serious
     - UGB near 50 kHz with Cc and Rz (D5), small M0 and M4 (W 1.8 um), so that the mirror
       gate's pole stays well above the UGB.
     - phase_margin row at every corner on the extracted core, Run S: 59.21 degrees
       (fast_hot) to 66.05 (slow_cold); 62.28 at tt with a UGB of 51 kHz.
   * - D4. The working-state check "A above 0.45 V" accepted the weak state, so PM or PSRR
       could be reported for a false operating point.
     - serious
     - Every DC point must have VREF of at least 0.50 V and at least 40 mV across R1, or the
       bench stops before it prints a figure (benches/working.ctl, in every bench with a DC
       point).
     - tests/test_working_state.py: the weak point (A = B = 0.45 V, VREF 0.22 V) fails, each
       condition alone fails, a missing value fails, a working point passes.
   * - D5. The Miller right-half-plane zero at 2-5 times the UGB costs 12-27 degrees.
     - serious
     - Rz (res_high_po) in series with Cc from the first cut. Since S1 the capacitor drives
       X through a current buffer, which carries no feedforward current, so there is no
       right-half-plane zero and Rz is gone.
     - phase_margin row, Run S. Run V at slow_cold: 66.05 degrees with Rz, 42.81 without.
       With the buffer, Run U: 70.81 degrees (fast_hot) to 78.23 (slow_cold); Run W at slow_cold: 78.23 degrees with the buffer, 54.65 with the plate back on X and no Rz.
   * - D6. The M1/M2 ratio error acts as an input offset times about 5.8 and tilts the slope
       after trim.
     - serious
     - M1-M3 two W 10 / L 10 devices in series each (moderate inversion, 200 um2), the pair
       four W 40 / L 8 a side (doc/failures.md, "Untrimmed spread of 4 %").
     - trim_in_range 1 in all 100 samples and trimmed_tempco 36.38 ppm/C worst, Run S;
       untrimmed VREF at code 0 spreads 0.92-0.96 % one sigma a corner (Run S logs). Run M
       (model, tt): of the untrimmed variance the amplifier offset gives 63 % and the mirror's
       M2/M1 and M3/M1 43 % (a chance correlation of -0.07 in those draws makes the shares add
       to 107 %); the resistor ratios and the pnp array under 1 % each.
   * - D7. Channel-length modulation of M3 against M1/M2 (VSDs some 0.2 V apart over
       temperature) adds 1-2 mV of tempco that a model without it would miss.
     - serious
     - M1-M3 at L = 2 x 10 um for an Early voltage of 300-400 V (the kit's bins above L 12 um
       give 45 V: doc/failures.md). The model takes I3/I1 against VSD from a cr_mirror bench.
     - model_agreement row, Run T: 0.00090-0.00117 mV worst over -20..85 C at the five
       corners (limit 1 mV), with I3/I1 against VSD read from cr_mirror alone. At tt, I3/I1
       runs from 1.00232 at -20 C to 0.99930 at 85 C in the model and in the macro alike, which
       is 1.8 mV at VREF over the range; the fitted R2/R1 takes that slope up. The mirror
       bench (benches/mirror.sp) gives m2_ratio, m3_ratio and m3_slope_pct_v alone.
   * - D8. Trimmed error up to 0.47 % from half a step and the switches' Ron, with the step
       estimated between two middle codes.
     - serious
     - Ron at most 40 Ohm (W 36 um switches, four fingers); the procedure estimates the step
       from codes 0 and 31, predicts with the Ron term (which adds to R3: the plan had the
       sign wrong, doc/failures.md), measures the codes either side and keeps the closest.
     - tests/test_trim.py (known answers with a nonzero Ron, both range ends, out of range);
       Run S: trim_switch_ron 34.40 Ohm worst (slow_cold, 85 C), trimmed_accuracy 0.268 %
       worst of 100 samples (tt, sample 5), the prediction within 0.029 % of the measured
       residual in all 105 trims.
   * - D9. The tempco budget put too little on slope terms (amplifier PTAT offset, pnp XTI,
       mirror drift).
     - moderate
     - Budget 1 mV curvature and 3.5 mV slope; PTAT shares of offset kept small.
     - trimmed_tempco row, Run S (36.38 ppm/C worst, limit 80). Model bench, Run T: the
       model's tempco at the macro's code is within 0.01 ppm/C of the macro's at every corner
       (17.55 against 17.54 ppm/C at tt); at tt the offset V_B - V_A falls from 0.227 mV at
       -20 C to 0.201 mV at 85 C (about 0.16 mV at VREF, gain 6.1) and I3/I1 from 1.00232 to
       0.99930 (1.8 mV at VREF), each printed against temperature in the model's log.
   * - D10. The noise budget left out M1/M2, R1 and the pnp, so the amplifier's share was
       overstated.
     - moderate
     - Amplifier input noise kept low (four W 40 / L 8 devices a side).
     - noise_1k stretch row, Run S: 1.57-1.86 uV/rtHz at four corners, 2.31 at skew_sf_hot,
       over the 2 uV/rtHz stretch bar (gates nothing; signoff/pending: stretch/noise_1k). The
       breakdown there (the pnp's 1/f base current 1.75 uV/rtHz of 2.31), the reasons it is out
       of reach and three attempts are in doc/noise_attempts.md. Model bench, Run T: the
       model's 1 kHz noise is within 0.02 uV/rtHz of the macro's .noise at every corner (1.82
       against 1.80 at tt); the amplifier's share is 36-50 % of the noise power, the pnp array's
       (Q1 and the eight Q2, mostly 1/f) 39-57 %.
   * - R1. At the fs skew the macro never settled: a 31 us relaxation cycle, VREF 0.21-1.02 V,
       the start-up re-firing each period, at 1.62 and 1.8 V from -20 to 27 C.
     - serious
     - Fixed at its cause, the amplifier's levels: N1-N3 are nfet_01v8_lvt, so stage 2 turns
       on with X below TAIL's ceiling (doc/failures.md, "Relaxation cycle at the fs skew").
       The lock holds skew_fs_cold and skew_sf_hot.
     - Run S at skew_fs_cold: startup 52.34 us, vref_corners 0.088 %, all 20 samples trimmed
       in range; startup_mid_supply (own row, 1.8 V at both temperature ends, every corner)
       35.69 us at skew_fs_cold. Run F: VREF 0.6111-0.6117 V, settled to under 5 nV
       peak-to-peak over 350-400 us, supply 4.11-4.22 uA.
   * - R2. Without the variable PDK the project could not netlist: xschemrc read $env(PDK).
     - minor
     - xschem/xschemrc names sky130A where PDK is not given.
     - .ci/run in a fresh clone with PDK unset and nothing beside it.
   * - R3. Crossings of the process skews and of the passives against the transistors were
       not run.
     - minor
     - A crossings configuration outside signoff/ (crossings/cacheref_crossings.toml).
     - Run X, doc/crossings.md; the low-R supply case it found is fixed (doc/failures.md,
       "Supply current over 5 uA with low R at -20 C").
   * - R4. Model and macro trimmed each on their own differ by a whole 3 mV step near a code
       boundary.
     - serious
     - The model bench evaluates the model at the code that the macro's trim chose, and prints
       the model's own choice beside it.
     - model_agreement row, Run T: 0.00090-0.00117 mV (limit 1 mV) at the five corners; the
       macro chose codes 12, 12, 13, 12 and 13 (tt, slow_cold, fast_hot, skew_fs_cold,
       skew_sf_hot), and the model's own trim chose the same at each.
   * - R5. VT ln 8 is not the emitter drop: base current and recombination differ between Q1
       at 0.42 uA and one Q2 at 53 nA, about 0.26 mV at 27 C.
     - serious
     - The cr_pnp8 row compares the drawn cell with nine separate kit devices at the core's
       currents, not with VT ln 8; the model takes dVEB and VEB1 from runs of the extracted
       cr_pnp8 at the emitter currents that the core settles to.
     - Run P: pnp8_dveb_match -1.2e-5 uV worst (limit +-20 uV), and the planted open strap
       caught by LVS and by that row. Model bench, Run T: dVEB 54.46 mV and VEB1 658.5 mV at
       27 C, tt (VT ln 8 is 53.78 mV there), and model_agreement 0.00090-0.00117 mV.
   * - R6. A model-moving fault planted in cr_pnp8 or cr_res only breaks their LVS once they
       are drawn.
     - serious
     - The model's planted fault goes into a block that stays a schematic (cr_mirror); the
       layout fault is kept apart as a layout fault.
     - Layout fault: pnp8_strap_open in signoff/cr_pnp8.toml, caught by lvs and by
       pnp8_dveb_match (Run P). Model's fault: mirror_m3_short (tests/faults/mirror_m3_short.patch,
       M3 of cr_mirror one L 10 device) in signoff/cacheref.toml, caught by vref_typical in Run
       T (93.1 %, limit 0.4 %); in Run M the mirror bench of the patched copy gives m3_ratio
       2.081 against 1.000, and the model's part lies out of the trim range (1.161 V at code 0).
   * - R7. A model spread from amplifier offset and resistor ratios alone gives about 0.6 %
       one sigma against 0.93 % on the transistors.
     - serious
     - The model takes the sigmas of offset, M2/M1, M3/M1, the resistor ratios and the pnp
       array's emitter drop from block runs over 20 mismatch samples a corner.
     - Run M: 1,000 model parts a corner give 0.93-1.04 % one sigma untrimmed (0.97-0.99 % with
       the block sigmas taken at 27 C and 1.8 V), against 0.94 % at tt and 0.92-0.96 % at the
       other corners on the transistors (Run S, code 0, 20 samples a corner); all 1,000 trim in
       range at every corner, worst residual +0.273 to +0.285 % at 27 C and 1.8 V.
   * - The start-up bench took "final" as the last value of the transient, so a core stuck in
       the weak state at -20 C, or a tail cut off by the end of the run, reported a short
       settle time and passed.
     - serious
     - Final is VREF of a checked working-state DC point at the same supply, temperature and
       code; the run fails unless the transient ends within 1 % of it with at least 40 mV
       across R1.
     - startup row (benches/startup.sp), Run S: 191.6 us worst (skew_sf_hot, 85 C, 1 ms ramp,
       set by the ramp, which passes 1.62 V 182 us before it ends); tests/test_startup_bench.py
       feeds a hang at 0.3 V and a tail cut off before it settles, and both must fail.
   * - Start-up was never run with the amplifier offset that creates the weak state at cold,
       and the trip range overlapped the weak-state VREF at code 31.
     - serious
     - An own row runs start-up with an emulated input error of +-6 mV (at least 3 sigma),
       at codes 0 and 31, both temperature ends, every corner; the trip was measured against
       the weak state it must clear.
     - startup_offset row (benches/startup_offset.sp), 24 runs a corner, Run S: 196.25 us
       worst (skew_sf_hot, code 0, +6 mV, 85 C, 1 ms ramp).
   * - The trim bench trimmed and re-measured at the corner's own supply, so the shift of
       VREF with supply after a single production trim was trimmed out.
     - serious
     - The trim runs at 1.8 V at every corner; with the code held, VREF is measured again at
       1.62, 1.8 and 1.98 V and at the corner's supply, and the worst is the error.
     - trimmed_accuracy, vref_typical and vref_corners rows, Run S: 0.268 %, 0.169 % and
       0.221 % worst; tests/test_trimbench.py covers the worst-error pick in both orders.
   * - VREF has a source impedance near 667 kOhm and the trim procedure named no meter, so a
       10 MOhm meter would read 6 % low and give a wrong trim.
     - serious
     - Production trim is specified with a meter of at least 5 GOhm and at most 0.1 nA
       leakage; the trim bench puts that load on VREF while trimming and removes it for the
       checks.
     - trimmed_accuracy row (cacheref/trimbench.py, meter in the trim deck), Run S: 0.268 %
       worst.
   * - S1. A 100 mV supply step with 1 us edges dipped VREF by 11.9-14.3 % at every corner:
       the Miller capacitor tied the mirror gate to the ground-referred X, and M0 could not
       drag the gate along within the edge. The same coupling dipped VREF by 1 % after a 1 ms
       ramp ended, which set the start-up rows' worst figures (197.6 us of 200).
     - serious
     - The capacitor's far plate moved to S, the source of a common-gate PMOS whose gate sits
       on a VDD-referred diode (indirect Miller compensation through a current buffer); Cc and
       the pair's tail halved, replica and Rz removed. The fast-ramp start-up got slower
       (about 170 us worst) and the amplifier's offset rose to 1.72 mV one sigma; three
       attempts to win start-up back and the levers that lost are in doc/failures.md.
     - Own row supply_step (at most 2 %, goal 1 %) at every corner, Run U: 0.390 % (skew_sf_hot) to 0.433 % (skew_fs_cold). Own row
       startup_margin (100 us) missed, Run U: 170.7 us worst (slow_cold, -20 C, 1.62 V, 1 us ramp) (signoff/pending); the
       specification's start-up rows, Run U: startup 170.7 us, startup_offset 177.6 us and startup_supply_ends 170.7 us worst, all within 200 us. Planted fault compensation_on_x
       (the far plate back on X) caught by supply_step in Run U; Run W at tt: 0.40 % with the buffer, 21.01 % with the plate back on X.
   * - S2. A curvature branch added to the unchanged cells takes the linear part of
       (eta - 1) VT ln(T/T0) too and tilts VREF by about 280 ppm/C; a small Q3 bias moves
       VREF out of the trim range.
     - serious
     - Revision B: Q3 one unit like Q1 on M5, a copy of M1; R4a and R4b 21 units; R2/R1
       refitted from 10.74 to 10.43 (R2 60 units, R1 5.75) with the branch in place and R3
       fixed at 28 1/3 units, so the nominal part trims to code 14. The first sweep, with a
       small M5, left 10-12 ppm/C (doc/failures.md). The model's fit prints eta 5.65, the rule's
       R4 of 12.9 units and candidates down to 1 ppm/C; R4 stays at 21 units for the error gain
       (README, "Revision B").
     - Own row tempco_curvature (at most 8 ppm/C), Run B: 6.38 ppm/C at tt (revision A 16.1).
       trimmed_tempco, Run B: 43.2-49.2 ppm/C worst a corner, limit 80. Run K: the fit
       predicts the circuit at 6.38 ppm/C. Planted fault bias_m5_double (M5 at twice M1)
       caught by tempco_curvature in Run B (115.6 ppm/C, extracted core).
   * - S3. Q3 outside the pnp array or its bias outside the mirror's centroid puts about
       50 mV times the ratio error of PTAT on VREF, and R4 raises the error gain from 6.1 to
       about 10.
     - serious
     - Q3 in cr_pnp8's array in place of the dummy at the middle of the top row (Q1 and the
       Q2 group keep their common centre); R4a and R4b on cr_res's centroid; M5 the same
       device as M1-M3 in the schematic, its common centroid waiting for the drawn cr_mirror.
       The error gain came out at 8.9; the LSB went from 1/8 to 1/6 unit and R3 fixed to
       28 1/3 units, after a first run with the range too low (doc/failures.md).
     - trim_in_range, trimmed_accuracy and trimmed_tempco over 20 samples at five corners,
       Run B: 100 of 100 in range at codes 9-24, worst 0.312 % and 49.2 ppm/C. cr_pnp8's row
       pnp8_q3_match (Q3 against Q1, drawn) in signoff/cr_pnp8.toml. The model's 1,000-part
       record (doc/model_records.md). The drawn mirror stays in signoff/pending (review/S4-S5).
   * - S4. A second top level cannot be built on cacheref_core, a macro drawn as one cell has
       no place to open the loop, and metal-3 straps would cross the MIM plates.
     - serious
     - One macro (no second top level); the core cell to be drawn with GAMP and GMIR apart
       and a thin top joining them; straps kept off MIM. Not built yet.
     - To be covered by phase_margin on the extracted core cell and DRC; listed in
       signoff/pending (review/S4-S5).
   * - S5. Rows on drawn blocks alone that compare DC ratios cannot fail with
       capacitance-only extraction, and the supply-step row had no direction.
     - moderate
     - The supply step goes down and back and up and back wherever 1.62-1.98 V allows, and is
       judged against VREF just before the first edge (benches/supply_step.sp). Rows that a
       layout can fail and the centroid test come with the drawn blocks. Not built yet.
     - The step's direction: tests/test_supply_step_bench.py (known dips and peaks in both
       orders, the window, missing inputs) and the supply_step row in Run U. The rest is
       listed in signoff/pending (review/S4-S5).
   * - S6. CI time: a second top level, new analog configurations and whole-macro extraction
       would take CI past its 30 minutes.
     - moderate
     - No second top level; CI minutes measured on a clean clone at each landing and stated in
       the README.
     - CI on a fresh clone of 4c8ba70 with ../shared beside it, alone on 8 cores: 29 minutes
       (1744 s), green; with a second clone beside it on the same cores, 55 minutes each.
       Revision B, with the trim bench's step at 0.5 us: green on fresh clones of 8cf13f9,
       1121 s with ../shared beside it and 1011 s with nothing beside it and PDK unset, each
       alone with an empty HOME.
   * - U1. The offset budget cannot be met on the buffer alone: the pair (0.43 mV) and the
       load N1/N2 (0.71 mV) already give 0.83 mV, and PB, PC1 and PC2 on G share M0's gm/I.
     - serious
     - Not built. Three attempts (doc/failures.md, "Revision C: the amplifier's offset against
       its start-up") put the buffer's PMOS on a filtered gate of their own with larger sinks
       and load and reached 0.59-0.63 mV of shares at tt, but each broke the start-up (up to
       197-400 us). A second round of eight ("... second round") lowered the buffer's current
       instead and used a regular NMOS load and sink: its best, 08a54e8, gave 0.597-0.644 mV
       over 100 samples a corner (amp_offset bench, schematic), but its start-up relaxed on
       some mismatch samples at fast_hot in ``make signoff`` on 08a54e8, and it was taken back
       out. Revision B's amplifier stays.
     - Open in signoff/pending (revC/offset). The split of revision B's 1.46 mV by device
       group is in the failure note; the amp_offset bench (no row reads it) gives the sigma.
   * - U2. A sink in strong inversion does not fit under X at fast_hot, and a larger sink puts
       R's pole inside the UGB.
     - serious
     - Not built, with U1. In the attempts the sink was moderate inversion on the filtered
       gate, so R carried no loop signal; the phase margin held at 66.8-70.8 degrees, and R's
       capacitance was what broke the start-up.
     - Open in signoff/pending (revC/offset).
   * - U3. Start-up overshoots 9-42 % after fast ramps, falls back to 0.2-0.3 V and settles in
       76-131 us; brown-out and stalled supplies recover in up to 88 and 125 us.
     - serious
     - Not built. The attempts fed S through the buffer's source during the kick, pulled K and
       R, and charged the sense node from VDD; none settled faster on every case. The second
       round's S feed (an NMOS from VDD to S on the sense) with a small PK and N3 started in
       61-90 us at the five corners, but not on every mismatch sample at fast_hot. The start-up
       bench now prints the overshoot (tests/test_startup_bench.py has its known answers).
     - startup_margin stays open in signoff/pending with Run C's figure; the overshoot
       figure and the recovery curves are listed there too (revC/startup).
   * - U4. Once a leaf cell is drawn, planted faults that patch only its schematic no longer
       reach the netlist.
     - serious
     - Applies when the remaining leaf cells are drawn; no fault patches a drawn cell today
       (cr_pnp8's fault patches its layout script, the four circuit faults patch schematic
       cells).
     - The four circuit faults in Run C; listed with the drawing stage (review/S4-S5).
   * - U5. Area: the drawn arrays, the MIM and the gates come to about 0.048 mm2 before wiring.
     - serious
     - Applies to the drawn top cell; cr_res grew to 26362 um2 with the new resistor values.
     - Listed with the drawing stage (review/S4-S5).
   * - U6. Noise at skew_sf_hot: without the amplifier the total is still about 2.40 uV/rtHz.
     - minor
     - None: the stretch row stays out of reach there.
     - noise_1k in Run C, printed and gating nothing (stretch/noise_1k in signoff/pending).
   * - U7. The trim step of 1/6 unit was 0.535-0.548 % of VREF, over the specification's
       0.5 % steps, and nothing listed it.
     - minor
     - R2a and R2b 62 1/2 units and R1 6 (R2/R1 10.42), R4 21, R3 fixed 29 1/2 units: the LSB
       of 1/6 unit is 0.515 % of VREF at the nominal code, and 31 steps span 16 %. cr_res
       redrawn (doc/failures.md, "Revision C: the trim step").
     - Own row trim_step at tt (0.513-0.52 %), Run C: 0.515 %; 3.079-3.090 mV from code 0 to 31 at the five corners. The trim rows' logs of
       Run C: the nominal part at code 15 at four corners and 16 at skew_sf_hot, the 100 samples at codes 10-26, at least five codes from either end. signoff/cr_res.toml, Run C: SIGNOFF PASS, 26362 um2.
   * - U8. CI time: the supply-step landing took 32 minutes in its own CI.
     - moderate
     - Benches that only the datasheet reads stay make targets; the trim_step bench takes
       about 5 s.
     - CI on fresh clones of a432cdc, two at once on 8 cores: 1787 s and 1789 s, green (the
       README); revision B's clones alone took 1011-1121 s. On 2b7facc: 780 s alone with
       ../shared beside it, and 1941 s and 1957 s two at once (with and without ../shared,
       PDK set and unset), green.
