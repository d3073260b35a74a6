# cacheref

cacheref is a 0.600 V current-mode bandgap reference (the Banba topology) for SKY130, built as a
hard macro on the 1.8 V devices of sky130A. It draws about 3.7 uA from a 1.62-1.98 V supply,
works from -20 to 85 C into a 2 pF load, and is trimmed once at 27 C with a 5-bit code on static
pins. It feeds the retention regulator of SRAM caches that stay on while the cores sleep, so it
has no enable and must start by itself from any supply ramp. This is revision B, with a
curvature-corrected core, and the first part of revision C: a trim step of 0.515 %. Revision A,
the first-order core, is kept as history below.

```
 VDD ──┬──────────┬──────────┬──────────┬──────────┬──────────┐
     M0 diode    M1         M2         M3        M5 bias    M4 tail        cr_mirror
      │ G        │ A        │ B        │ VREF     │ C        │ TAIL
      │    ┌─────┴────┐ ┌───┴──────┐   │          │
      │    │ Q1   R2a │ │ R1  R2b  │   │     R4a A─┤─R4b B    cr_res (R4a, R4b to C)
      │    │ x1       │ │ │        │   │          Q3 x1       cr_pnp8: Q1, Q2 x8, Q3
      │    │          │ │ Q2 x8    │   ├── R3 fixed ── S4..S0   cr_res (segments)
      │    └──────────┘ └──────────┘   │             │ │ │ │ │  cr_trim: NMOS switches,
      │                                │             TRIM4..0    one inverter a bit
      │                                └── cr_filter (10 pF)
  cr_amp: lvt PMOS pair (INP = B, INN = A) -> X -> NMOS stage 2 sinks M0 (GAMP = G)
          Miller Cc from G to S, the source of a common-gate PMOS PK into X; PK's gate K
          sits on a diode from VDD, so S and G both follow VDD
  cr_startup: while VREF is low, pulls G down and B down; lets go above about 0.4 V
```

The mirror forces equal currents into A, B and VREF, and the amplifier holds A = B, so to first
order VREF = (R3/R2) (VEB1 + (R2/R1) VT ln 8 + (R2/R4) (VEB1 - VEB3)). All resistors are units of
one res_high_po strip, so VREF depends on ratios only. Q3, a unit like Q1, runs on M5, a copy of
M1 whose current (VREF / R3) is nearly flat in temperature, while Q1's current is nearly PTAT;
so VEB1 - VEB3 carries VT ln(T/T0) with no curvature of its own, and (VEB1 - VEB3) / R4, drawn
from A and B through R4a and R4b, cancels the curvature of VEB1 / R2 (Malcovati's correction;
R4 also takes a linear part, so R2/R1 was refitted with the branch in place). The mirror gate
is referred to VDD (the amplifier's second stage sinks a diode-connected master). The Miller
capacitor runs from the gate to S, the low-impedance source of a common-gate PMOS that feeds
the first stage's output X (compensation through a current buffer). S and the gate both follow
VDD, so a supply step moves no charge through the capacitor.

## Results

Figures from `signoff run signoff/cacheref.toml` on commit 73a861e (Run C, revision B with the
trim step of revision C, SIGNOFF OPEN: every locked row met at all five corners, the four planted
faults caught; open is only the own row startup_margin, listed in signoff/pending). The drawn core, cr_pnp8 and cr_res, ran
extracted from its layout (capacitance); cr_mirror, cr_amp, cr_trim, cr_startup and cr_filter ran
from their schematics. signoff labels such a figure "on the schematic" because some blocks are
schematics; the column "netlist" below says which. Trim rows use 20 fixed-seed mismatch samples
at each corner. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, high R and C),
fast_hot (ff, 1.98 V, 85 C, low R and C), skew_fs_cold (fs: slower NMOS, faster PMOS, 1.62 V,
-20 C) and skew_sf_hot (sf, 1.98 V, 85 C).

| row | limit | tt | slow_cold | fast_hot | skew_fs_cold | skew_sf_hot | netlist |
|---|---|---|---|---|---|---|---|
| supply current (tt only) | <= 5 uA | 3.72 | | | | | schematic and extracted core |
| trim code in range | 1 | 20 of 20 | 20 of 20 | 20 of 20 | 20 of 20 | 20 of 20 | extracted core |
| trimmed VREF error at 27 C, % | <= 0.4 | 0.298 | 0.274 | 0.277 | 0.291 | 0.303 | extracted core |
| trimmed tempco, -20..85 C, ppm/C | <= 80 | 51.0 | 53.4 | 47.2 | 50.7 | 48.2 | extracted core |
| PSRR, DC to 1 kHz, dB | >= 40 | 50.2 | 48.0 | 51.5 | 49.7 | 49.6 | extracted core |
| phase margin, deg | >= 55 | 67.6 | 71.2 | 64.7 | 68.4 | 67.9 | extracted core |
| start-up, 1 us / 10 us / 1 ms ramps, us | <= 200 | 104.8 | 134.0 | 79.8 | 107.8 | 108.3 | schematic and extracted core |
| VREF at typical, trimmed, % | <= 0.4 | 0.116 | | | | | schematic and extracted core |
| VREF at every corner, trimmed, % | <= 0.4 | 0.116 | 0.037 | 0.235 | 0.063 | 0.170 | schematic and extracted core |
| model against transistors, trimmed VREF over -20..85 C, mV | <= 1 | 0.0013 | 0.0015 | 0.0012 | 0.0012 | 0.0018 | model and extracted core |
| noise at 1 kHz (stretch), uV/rtHz | <= 2 | **3.41, missed** | **3.19, missed** | **3.67, missed** | **2.97, missed** | **4.20, missed** | extracted core |
| trimmed tempco at typical (stretch), ppm/C | <= 30 | 6.64 | | | | | extracted core |
| trimmed tempco at typical, curvature-corrected core (own row), ppm/C | <= 8 | 6.64 | | | | | extracted core |
| trim step at typical (own row), % of VREF | 0.513-0.52 | 0.515 | | | | | schematic and extracted core |
| supply step, 100 mV with 1 us edges (own row), % | <= 2 | 0.55 | 0.57 | 0.54 | 0.59 | 0.53 | schematic and extracted core |
| start-up within 100 us at 1.62, 1.8 and 1.98 V (own row), us | <= 100 | **117.5, missed** | **134.0, missed** | 97.6 | **107.8, missed** | **129.5, missed** | schematic and extracted core |
| start-up with +-6 mV input error, codes 0 and 31 (own row), us | <= 200 | 111.9 | 142.5 | 84.6 | 113.8 | 115.8 | schematic and extracted core |
| start-up at both supply ends (own row), us | <= 200 | 117.5 | 134.0 | 97.6 | 107.8 | 129.5 | schematic and extracted core |
| start-up at 1.8 V, both temperature ends (own row), us | <= 200 | 104.8 | 127.6 | 86.5 | 97.9 | 116.0 | schematic and extracted core |
| trim switch on-resistance (own row), Ohm | <= 40 | 29.0 | 34.4 | 27.5 | 32.9 | 26.6 | schematic |

Each cell is the worst over that corner's runs. The supply-step row holds the settled macro at
code 16 with its trim pins tied in the VDD domain, steps VDD by 100 mV with 1 us edges, holds
200 us and steps back, down and back and up and back wherever 1.62-1.98 V allows, and reads the
largest change of VREF from its value before the first edge until 200 us after the last edge.

### Revision B: the curvature-corrected core

The first-order core (revision A) trimmed to 16.1 ppm/C at tt: VEB carries about 1 mV of
curvature over -20..85 C that no trim of R3 removes. Revision B adds Q3 (one unit like Q1, in
cr_pnp8's array in place of a dummy), its bias M5 (a copy of M1 in cr_mirror) and R4a, R4b
(21 units each in cr_res, on the strip's centroid) from A and B to Q3's emitter C, with R2a and
R2b at 60 units, R1 at 5.75 and R3 at 28 1/3 refitted around them; every current of the core is
1/1.18 of revision A's, so that M5's copy still leaves the supply under 5 uA. The trimmed
tempco of the nominal part at tt is 6.38 ppm/C (own row tempco_curvature, at most 8).

The fit is a command of the model, `make fit` (`signoff sim signoff/cacheref.toml fit --corner
tt --schematic`, cacheref/fit.py; run on 69bca77's circuit, schematic blocks, model figures),
which runs the blocks at tt over -20..85 C and prints: eta
5.65 and V_G0 1.109 V from Q1 at a fixed current; Q1's current going as T^0.53 and Q3's as
T^-0.33 at the core's own currents; R4 = R2/(eta - 1) = 12.9 units by the first-order rule, 10.1
with the measured orders; the circuit's values predicted at 6.38 ppm/C (the macro gives 6.38);
and the best of 1,365 candidates in the model, 0.98 ppm/C at R4 14 units with M5 twice M1, or
2.9 ppm/C at R4 11 units with M5 as drawn. Those candidates were not taken: R4 lowers Z_B - Z_A,
so the gain from an input error to VREF, 6.1 in revision A, is 8.9 at R4 21 units (Run B's
model bench) and, estimated from quick ngspice sweeps of the schematic blocks in a scratch
folder (not kept), about 11 at 11 units; and M5 at twice M1 adds about 0.76 uA of branch
current (the fit's model figure), which takes the supply at the worst crossing past 5 uA. At R4 21 units the 100 samples of Run B trim at codes 9 to 24 of
0 to 31 (the nominal part at 14); doc/failures.md records the attempts that set these values.

The planted fault tests/faults/bias_m5_double.patch (M5 drawn at twice M1's width) is caught by
tempco_curvature (115.6 ppm/C at tt in Run B's fault check, extracted core).

Revision A, the first-order core, as signed off in Run U (`signoff run signoff/cacheref.toml` on
d01877b, the same corners and samples, the same netlist labels):

| figure | revision A (Run U, d01877b) | revision B (Run B, 69bca77) |
|---|---|---|
| trimmed tempco at tt, nominal part, ppm/C | 16.1 | 6.38 |
| trimmed tempco, worst of 100 samples, ppm/C | 35.5 | 49.2 |
| trimmed VREF error at 27 C, worst of 100 samples, % | 0.289 | 0.312 |
| supply current at tt, uA | 3.83 | 3.88 |
| PSRR, least, dB | 52.5 | 48.3 |
| phase margin, least, deg | 70.8 | 64.7 |
| supply step, worst, % | 0.43 | 0.58 |
| start-up, worst of the locked row, us | 170.7 | 131.2 |
| start-up with an input error, worst, us | 177.6 | 139.5 |
| gain from an input error to VREF (model) | 6.13 | 8.89 |
| untrimmed VREF at code 0, one sigma at tt, % | 1.94 | 2.06 |
| trim step (LSB), share of nominal R3 | 1/8 unit, 0.5 % | 1/6 unit, 0.54 % |
| trim codes of the 100 samples (nominal part) | 2-19 (13) | 9-24 (14) |
| noise at 1 kHz, tt, uV/rtHz | 2.25 | 3.33 |
| cr_res area, um2 | 14621 | 25922 |

The noise rose with the error gain: the amplifier makes 66-78 % of it (the model bench's
shares in Run B), and its input noise reaches VREF 1.45 times harder. The trimmed tempco of the
worst sample grew by 1.39 times, near the gain's ratio; the model's records split it by source
(doc/model_records.md).

The first cut's figures (Run T on 48b3ed3), before the supply-step repair, are in
doc/design_review.rst.

### Revision C, first part: the trim step

The specification asks for 0.5 % steps; revision B's step of 1/6 unit was 0.535-0.548 % of
VREF. Five bits give 31 steps, and 16 %/31 = 0.516 % spans exactly +-8 %, so the step is held at
0.513-0.52 % of VREF at the nominal code by an own row, trim_step, on a short bench
(benches/trim_step.sp: VREF at codes 0 and 31, the nominal code from their line, then VREF
there). The step stays 1/6 unit; R3 at the nominal code grew from 30.67 to 32 units, with R2a
and R2b at 62 1/2 units and R1 at 6 (R2/R1 10.42, revision B 10.43), R4a and R4b at 21 and R3
fixed at 29 1/2 units. Every current of the core falls by about 4 %. In Run C the step is
0.515 % at tt (3.079-3.090 mV at the five corners from the trim rows' logs), the nominal part
trims to code 15 (16 at skew_sf_hot), and the 100 samples use codes 10 to 26 of 0 to 31.
doc/failures.md records the first resistor set, which missed the step.

The rest of revision C, the amplifier's offset and a clean start-up, is not built: eleven
attempts are recorded in doc/failures.md. The best of them (commit 08a54e8: the buffer of the
compensation at half current, a regular NMOS load and sink, an S feed during the kick) reached
0.60-0.64 mV of input offset one sigma over 100 samples a corner and started in 61-90 us (the
amp_offset and startup benches through `signoff sim` on 08a54e8, schematic blocks), but in
`make signoff` on 08a54e8 (cr_pnp8 and cr_res extracted, the other blocks schematic) some
mismatch samples at fast_hot ended their start-up in a relaxation cycle in the trim bench and
its nominal part trimmed to 8.47 ppm/C, so it was taken back out. Both stay open in
signoff/pending. The start-up bench now also prints VREF's overshoot once VDD is in range.

The drawn blocks, each signed off alone (`signoff run signoff/cr_pnp8.toml` and
`signoff run signoff/cr_res.toml`, SIGNOFF PASS on 73a861e in Run C):

| block | configuration | DRC, LVS | rows on the block alone | area |
|---|---|---|---|---|
| cr_pnp8, 1:8 pnp array and Q3 | signoff/cr_pnp8.toml | clean (KLayout and Magic), match | emitter drop Q1 against the Q2 group, and Q3 against Q1, each against separate kit devices (limits +-20 uV) | 1053.7 um2 |
| cr_res, res_high_po array | signoff/cr_res.toml | clean (KLayout and Magic), match | resistor ratios against the unit counts, R4a/R2a and R4b/R4a included (limit 100 ppm) | 26362 um2 |

The planted layout fault (tests/faults/pnp8_strap_open.patch: one Q2 emitter strap left off in
layout/cr_pnp8.tcl) is caught by LVS and by the cr_pnp8 row. Of the macro's four planted
circuit faults, tests/faults/startup_pullup_gate.patch is caught by the supply-current row (its
bench finds no working state), tests/faults/mirror_m3_short.patch (M3 of cr_mirror one L 10
device in place of the two-high stack, which doubles I3/I1 as the model reads it) by
vref_typical, tests/faults/compensation_on_x.patch (the Miller capacitor's far plate back on X)
by supply_step, and tests/faults/bias_m5_double.patch by tempco_curvature.

![Layout of cr_pnp8](doc/cr_pnp8_layout.png)
![Layout of cr_res](doc/cr_res_layout.png)

Before trim, VREF at code 0 spreads by 2.12 % one sigma over the 20 samples at tt (2.09-2.15 %
at the other corners) around 0.547 V in Run C, and the nominal part trims to code 15 (16 at
skew_sf_hot); the samples use codes 10 to 26. Most of the spread is the amplifier's input offset
(1.15-1.19 mV one sigma in the amp_offset bench on these 20 samples, which fall low: the
sensitivity split gives 1.46 mV at tt; both on the schematic amplifier, doc/datasheet.md,
Untrimmed spread), which reaches VREF with a gain of about 9.
VREF at code 31 is 1.173 times VREF at code 0 at tt. The model's records, the trim table and the
figures below from them are revision B's (R2 60 units, R3 fixed 28 1/3) and were not rerun with
the trim step's resistor values. The model's records (`make model-records` on fe0589b, doc/model_records.md)
trim all of 1,000 parts a corner in range, at codes 3 to 27, with an untrimmed sigma of
1.90-2.04 %; their block sigmas come from the same 20 samples, which fall low on the amplifier's
offset, so that spread and the share of parts in range are optimistic. They give a trimmed
tempco of 27.8-32.8 ppm/C at worst, of which about three quarters is slope (half of that the
amplifier's offset) and one quarter curvature. The 20 transistor samples
reach 49.2 ppm/C: the model carries no drift of a mismatch with temperature, so its tempco tail
is narrower than the transistors' (doc/datasheet.md, Model; signoff/pending, model/tempco_tail).

![Trimmed VREF against temperature at each corner](doc/vref_temp.png)

The curves are the trim bench's temperature sweeps of `signoff sim signoff/cacheref.toml trim
--samples 20` on 22e7b2d (the circuit and seeds of Run B, extracted core), plotted by `make
plots`: each nominal part and its 20 mismatch samples, trimmed at 27 C, with revision A's
nominal part at tt (`signoff sim ... trim --corner tt --samples 0` on d01877b, 16.1 ppm/C)
dashed beside them.

The trimmed-error rows take the worst of 1.62, 1.8 and 1.98 V after a single trim at 1.8 V with
the tester's meter on VREF. The crossings of supply, temperature, process skews and passives
that no locked corner holds are recorded, failures too, in doc/crossings.md (`make crossings`).

The macro holds no logic (the trim pins are static levels), so it has no logic bench or digital
flow. The datasheet, with the curves of PSRR, start-up and noise at the five corners and the
trim table, is [doc/datasheet.md](doc/datasheet.md). The open items (startup_margin, the stretch
noise row, and the review findings that wait for the drawn blocks) are listed in
signoff/pending, which CI prints. Design failures met so far are in doc/failures.md, and the
review findings with the runs that cover them in doc/design_review.rst (run outputs of the
review variants: doc/review_runs.md).

## Running it

The project needs the machine's ngspice (with libngspice), xschem, Magic, the sky130A kit under
$PDK_ROOT (the variable PDK need not be set), Python 3 and the sign-off command `signoff`. signoff is the project's sign-off: only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list.

On a fresh machine, the main job (the reference at typical: started by a supply ramp, trimmed at
27 C, trimmed VREF printed as vref_trim) is

    make reference

and the tests of the project's own code and measurements are

    make test

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does: it installs what is
missing, runs `make test`, prints the open items and runs `signoff run` on every configuration
in signoff/. Records too long for CI are make targets: `make fit` (the model's fit of the
curvature branch, printed), `make crossings` (doc/crossings.md),
`make review-runs` (doc/review_runs.md), `make model-records` (doc/model_records.md: the
model's 1,000 parts a corner from block mismatch sigmas, trimmed), `make plots` and `make layout-plots` (doc/*.png), and
`make datasheet-runs` and `make datasheet-plots` (the curves of doc/datasheet.md). The datasheet
benches have [[bench]] entries in signoff/cacheref.toml that no row reads, and `signoff run`
leaves such benches out, so CI does not run them.

CI on fresh clones of 79a497f, each with a fresh empty HOME: alone on this 8-core machine, with
../shared beside it and PDK set, it passed in 15 minutes (895 s). Two more fresh clones of
79a497f, run at the same time on the same cores (so each had about half of them), passed in 28
minutes each: 1679 s with ../shared beside it and PDK set, 1680 s with nothing beside it and
PDK unset. Each clone gave 414 tests passed, SIGNOFF OPEN for the macro (only startup_margin
open, 134.0 us) and SIGNOFF PASS for cr_pnp8 and cr_res; without ../shared, signoff's lock
check reads N/A. The last code commit is 2b7facc; after it only the README, doc/datasheet.md
and doc/design_review.rst changed.

## Layout of the project

| folder | what |
|---|---|
| xschem/ | leaf cells and their symbols; cr_pnp8, cr_res and cr_trim are typed out by scripts/gen_*.py |
| spice/cacheref.spice | cacheref_core (loop open between GAMP and GMIR) and the macro cacheref, hand-written |
| layout/ | Magic Tcl scripts of the drawn cells, cr_pnp8.tcl and cr_res.tcl (`make layout`) |
| benches/ | ngspice decks and their measurement includes |
| cacheref/ | the trim procedure (trim.py, `python3 -m cacheref.trim FILE.csv`), the trim bench, the model (model.py, blocks.py), its bench and its fit (fit.py) |
| signoff/ | the macro's configuration, its locked limits, the drawn blocks' configurations (cr_pnp8.toml, cr_res.toml) and the open items |
| crossings/ | the configuration of the crossings run, outside signoff/ so that CI does not run it |
| scripts/ | netlist generators, the crossings and review-run records, the plot scripts |
| doc/ | the datasheet, design failures, the review table, the crossings, review-run and noise records, the plots |
| tests/ | pytest tests; their inputs in tests/cases/, planted faults in tests/faults/ |

## Trim

The code k = TRIM4..TRIM0 adds k steps of 1/6 unit (0.515 % of nominal R3) to R3, so VREF rises
with k; at tt in Run C, k = 0 is 7.9 % under 0.600 V and k = 31 is 8.1 % over. Production trim measures VREF at
27 C and 1.8 V at codes 0 and 31 with a meter of at least 5 GOhm and at most 0.1 nA leakage,
predicts the code from the step with the switches' on-resistance, measures the codes either
side, and keeps the closest. A closed switch leaves its on-resistance in R3, so each set bit is
a little short of binary. Revision A's step was 1/8 unit (0.5 %); the higher error gain of
revision B needed the wider range of 1/6 unit (0.54 %), and revision C keeps 1/6 unit with a
longer R3, R2 and R1 for 0.515 % (doc/failures.md).

## Model

cacheref/model.py solves the core's node equations at one temperature, supply and code, and
every number in it comes from a run of one block alone at the core's own levels
(cacheref/blocks.py):

| quantity | block run |
|---|---|
| emitter current against emitter voltage of Q1, of the eight Q2 and of Q3 | cr_pnp8 (extracted), emitters swept |
| R2a, R2b, R1, R4a, R4b, R3 and the five segments | cr_res (extracted), every node held at the core's level |
| each switch's conductance at the code | cr_trim, the core's current down the chain, segments as ideal resistors |
| I1, I2, I3 and I5 against VSD | cr_mirror, gate set where M1 carries the core's current |
| input offset V_os | cr_amp, GAMP held at the mirror gate, TAIL fed with M4's current; V_os is where stage 2 sinks M0's current |
| noise densities at 1 kHz | .noise of cr_amp (input), cr_mirror (drains) and cr_pnp8 (emitters) |

Node C, Q3's emitter, is solved with the others: I5 + (V_A - V_C)/R4a + (V_B - V_C)/R4b is
Q3's emitter current at V_C, and the R4 currents join the node equations of A and B.

The model bench (`signoff sim signoff/cacheref.toml model --corner C`) trims the macro with the
product procedure at 27 C and 1.8 V, sweeps it at the corner's supply from -20 to 85 C, runs the
blocks until the levels hold, and compares the model with the macro at the code that the macro
chose. The figures below are from the model bench's logs in Run B (69bca77, revision B's
resistor values; extracted cr_pnp8 and cr_res). In Run C, with the trim step's resistor values,
the largest difference is 0.0012-0.0018 mV at the five corners (the results table); the rest of
the table was not rerun:

| figure | tt | slow_cold | fast_hot | skew_fs_cold | skew_sf_hot |
|---|---|---|---|---|---|
| largest model - macro difference, -20..85 C, mV | 0.0014 | 0.0013 | 0.0012 | 0.0012 | 0.0016 |
| code, macro and model's own trim | 14, 14 | 14, 14 | 14, 14 | 14, 14 | 14, 14 |
| tempco at that code, model and macro, ppm/C | 6.38, 6.38 | 5.93, 5.92 | 7.50, 7.50 | 5.20, 5.20 | 8.72, 8.72 |
| V_EB1 and dV_EB at 27 C, mV | 653.4, 54.46 | 654.6, 54.50 | 652.3, 54.42 | 654.2, 54.48 | 651.4, 54.41 |
| V_C (Q3's emitter) at 27 C, model and macro, mV | 670.16, 670.15 | 671.36, 671.36 | 669.06, 669.06 | 670.93, 670.93 | 668.14, 668.14 |
| V_os at 27 C, mV, and its gain to VREF | -0.030, 8.89 | -0.033, 8.89 | -0.034, 8.90 | 0.028, 8.89 | -0.095, 8.90 |
| I3/I1 and I5/I1 at 27 C | 1.00084, 0.99973 | 1.00090, 0.99972 | 1.00079, 0.99975 | 1.00085, 0.99973 | 1.00083, 0.99974 |
| noise at 1 kHz, model and macro .noise, uV/rtHz | 3.34, 3.33 | 3.14, 3.12 | 3.59, 3.59 | 2.92, 2.91 | 4.12, 4.11 |
| largest noise shares | amp 73 %, Q1 16 %, Q2 6 % | amp 68 %, Q1 19 %, Q2 8 % | amp 78 %, Q1 13 %, Q2 5 % | amp 75 %, Q1 14 %, Q2 6 % | amp 66 %, Q1 22 %, Q2 8 % |

The tempco column is the nominal part at each corner's own supply; only tt's is a row
(tempco_curvature and the stretch tempco_typical). Revision A's model bench in Run U gave
0.0009-0.0012 mV, codes 13, tempcos of 14.8-17.9 ppm/C and an offset gain of 6.13.

The noise is taken where benches/noise.sp runs (code 16, the corner's temperature and supply).
The transfer of each source to VREF is the derivative of the solved VREF, so the loop is taken as
ideal at 1 kHz, and M0 and stage 2, which move all branches together, are left out. The kit's
W3p40 pnp carry 1/f noise six to ten times their shot noise at 1 kHz, so the array makes up
18-30 % of the total; the amplifier makes most of the rest, its input noise reaching VREF with
the gain of 8.9.

At 27 C the bench also prints the first-order form, VREF = (R3/R2)(V_EB1 + (R2/R1) dV_EB +
(R2/R4)(V_EB1 - V_EB3)) with the measured drops: 0.33398 + 0.29046 - 0.02447 = 0.59997 V at tt,
code 14, beside the full solution (0.60026 V); the difference is the offset and M3's VSD (I3/I1
of 1.0008). The R4 term is negative at 27 C: Q3 runs at about twice Q1's current density, so
V_EB3 lies 16.8 mV above V_EB1 and R4a, R4b carry current from C into A and B.
The block benches `mirror` (m2_ratio, m3_ratio, m5_ratio, m3_slope_pct_v) and `amp_offset` (vos_mv)
run the same blocks on their own, one mismatch sample a run, for the model's sigmas.

The model's records over 1,000 parts a corner (`make model-records` on fe0589b,
doc/model_records.md) give an untrimmed spread of 1.90-2.04 % one sigma against 2.03-2.09 % on
the 20 transistor samples of Run B, most of it the amplifier's offset (1.72-1.81 % of VREF);
every part trims in range, at codes 3 to 27.
