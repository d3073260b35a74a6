# cacheref

cacheref is a 0.600 V current-mode bandgap reference (the Banba topology) for SKY130, built as a
hard macro on the 1.8 V devices of sky130A. It draws about 3.8 uA from a 1.62-1.98 V supply,
works from -20 to 85 C into a 2 pF load, and is trimmed once at 27 C with a 5-bit code on static
pins. It feeds the retention regulator of SRAM caches that stay on while the cores sleep, so it
has no enable and must start by itself from any supply ramp.

```
 VDD ──┬──────────┬──────────┬──────────┬──────────┐
     M0 diode    M1         M2         M3        M4 tail        cr_mirror
      │ G        │ A        │ B        │ VREF     │ TAIL
      │    ┌─────┴────┐ ┌───┴──────┐   ├── R3 fixed ── S4..S0   cr_res (segments)
      │    │ Q1   R2a │ │ R1  R2b  │   │             │ │ │ │ │  cr_trim: NMOS switches,
      │    │ x1       │ │ │        │   │             TRIM4..0    one inverter a bit
      │    │          │ │ Q2 x8    │   └── cr_filter (10 pF)
      │    └──────────┘ └──────────┘                            cr_pnp8: 1:8 pnp array
  cr_amp: lvt PMOS pair (INP = B, INN = A) -> X -> NMOS stage 2 sinks M0 (GAMP = G)
          Miller Cc from G to S, the source of a common-gate PMOS PK into X; PK's gate K
          sits on a diode from VDD, so S and G both follow VDD
  cr_startup: while VREF is low, pulls G down and B down; lets go above about 0.4 V
```

The mirror forces equal currents into A, B and VREF, and the amplifier holds A = B, so
VREF = (R3/R2) (VEB1 + (R2/R1) VT ln 8). All resistors are units of one res_high_po strip, so VREF
depends on ratios only. The mirror gate is referred to VDD (the amplifier's second stage sinks a
diode-connected master). The Miller capacitor runs from the gate to S, the low-impedance source of
a common-gate PMOS that feeds the first stage's output X (compensation through a current buffer).
S and the gate both follow VDD, so a supply step moves no charge through the capacitor: a 100 mV
step with 1 us edges moves VREF by under 0.5 %, where the first cut, with the capacitor on X,
dipped 12-14 %.

## Results

Figures from `signoff run signoff/cacheref.toml` on commit d01877b (Run U, SIGNOFF OPEN: every
locked row met at all five corners, the three planted faults caught; open is only the own row
startup_margin, listed in signoff/pending). The drawn core, cr_pnp8 and cr_res, ran extracted
from its layout (capacitance); cr_mirror, cr_amp, cr_trim, cr_startup and cr_filter ran from
their schematics. signoff labels such a figure "on the schematic" because some blocks are
schematics; the column "netlist" below says which. Trim rows use 20 fixed-seed mismatch samples
at each corner. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, high R and C),
fast_hot (ff, 1.98 V, 85 C, low R and C), skew_fs_cold (fs: slower NMOS, faster PMOS, 1.62 V,
-20 C) and skew_sf_hot (sf, 1.98 V, 85 C).

| row | limit | tt | slow_cold | fast_hot | skew_fs_cold | skew_sf_hot | netlist |
|---|---|---|---|---|---|---|---|
| supply current (tt only) | <= 5 uA | 3.83 | | | | | schematic and extracted core |
| trim code in range | 1 | 20 of 20 | 20 of 20 | 20 of 20 | 20 of 20 | 20 of 20 | extracted core |
| trimmed VREF error at 27 C, % | <= 0.4 | 0.289 | 0.270 | 0.274 | 0.236 | 0.278 | extracted core |
| trimmed tempco, -20..85 C, ppm/C | <= 80 | 33.6 | 35.5 | 31.7 | 35.1 | 30.8 | extracted core |
| PSRR, DC to 1 kHz, dB | >= 40 | 55.1 | 52.5 | 56.3 | 54.3 | 54.4 | extracted core |
| phase margin, deg | >= 55 | 74.2 | 78.2 | 70.8 | 74.8 | 74.3 | extracted core |
| start-up, 1 us / 10 us / 1 ms ramps, us | <= 200 | 123.1 | 170.7 | 92.5 | 126.9 | 128.9 | schematic and extracted core |
| VREF at typical, trimmed, % | <= 0.4 | 0.074 | | | | | schematic and extracted core |
| VREF at every corner, trimmed, % | <= 0.4 | 0.074 | 0.176 | 0.058 | 0.200 | 0.210 | schematic and extracted core |
| model against transistors, trimmed VREF over -20..85 C, mV | <= 1 | 0.0010 | 0.0010 | 0.0009 | 0.0009 | 0.0012 | model and extracted core |
| noise at 1 kHz (stretch), uV/rtHz | <= 2 | **2.25, missed** | **2.11, missed** | **2.41, missed** | 1.94 | **2.84, missed** | extracted core |
| trimmed tempco at typical (stretch), ppm/C | <= 30 | 16.1 | | | | | extracted core |
| supply step, 100 mV with 1 us edges (own row), % | <= 2 | 0.40 | 0.42 | 0.41 | 0.43 | 0.39 | schematic and extracted core |
| start-up within 100 us at 1.62, 1.8 and 1.98 V (own row), us | <= 100 | **138.5, missed** | **170.7, missed** | **110.0, missed** | **126.9, missed** | **148.2, missed** | schematic and extracted core |
| start-up with +-6 mV input error, codes 0 and 31 (own row), us | <= 200 | 129.7 | 177.6 | 96.7 | 132.7 | 135.3 | schematic and extracted core |
| start-up at both supply ends (own row), us | <= 200 | 138.5 | 170.7 | 110.0 | 126.9 | 148.2 | schematic and extracted core |
| start-up at 1.8 V, both temperature ends (own row), us | <= 200 | 123.1 | 155.4 | 98.6 | 113.3 | 137.8 | schematic and extracted core |
| trim switch on-resistance (own row), Ohm | <= 40 | 29.0 | 34.4 | 27.5 | 32.9 | 26.6 | schematic |

Each cell is the worst over that corner's runs. The supply-step row holds the settled macro at
code 16 with its trim pins tied in the VDD domain, steps VDD by 100 mV with 1 us edges, holds
200 us and steps back, down and back and up and back wherever 1.62-1.98 V allows, and reads the
largest change of VREF from its value before the first edge until 200 us after the last edge.
The first cut dipped 11.9-14.3 % there (`signoff sim ... supply_step` at each corner on commit
7733698); doc/failures.md gives the cause and the fix, a current buffer between the Miller
capacitor and the first stage.

The start-up figures are all on the 1 us and 10 us ramps; the 1 ms ramps settle before VDD
reaches 1.62 V at every corner. The buffer's gate bias starts at VDD and takes about 110 us to
settle, and until then the start-up fires several times (doc/startup.png). That keeps the own
row startup_margin (100 us, half the specification's 200) open; its three recorded attempts are
in doc/failures.md. The stretch noise row is now missed at four corners (it gates nothing): the
pair's tail was halved with Cc, and the amplifier makes 57-70 % of the noise at 1 kHz.

| figure | first cut (Run T on 48b3ed3) | now (Run U on d01877b) |
|---|---|---|
| supply step, worst of five corners, % | 14.3 (`signoff sim` on 7733698) | 0.43 |
| start-up, worst of the start-up rows, us | 197.6 | 177.6 |
| phase margin, least, deg | 59.2 | 70.8 |
| supply current at tt, uA | 4.09 | 3.83 |
| untrimmed VREF at code 0, one sigma at tt, % | 0.94 | 1.94 |
| trim codes of the 100 samples | 10-17 | 2-19 |
| noise at 1 kHz, tt, uV/rtHz | 1.80 | 2.25 |

The drawn blocks, each signed off alone (SIGNOFF PASS, commit 48b3ed3; the same on ff94ed8; no
file of theirs has changed since):

| block | configuration | DRC, LVS | row on the block alone | area |
|---|---|---|---|---|
| cr_pnp8, 1:8 pnp array | signoff/cr_pnp8.toml | clean (KLayout and Magic), match | emitter drop against nine separate kit devices: -1.2e-5 uV (limit +-20 uV) | 1053.7 um2 |
| cr_res, res_high_po array | signoff/cr_res.toml | clean (KLayout and Magic), match | resistor ratios against the unit counts: 1.1e-5 ppm worst (limit 100 ppm) | 14621 um2 |

The planted layout fault (tests/faults/pnp8_strap_open.patch: one Q2 emitter strap left off in
layout/cr_pnp8.tcl) is caught by LVS and by the cr_pnp8 row. Of the macro's three planted
circuit faults, tests/faults/startup_pullup_gate.patch is caught by the supply-current row (its
bench finds no working state), tests/faults/mirror_m3_short.patch (M3 of cr_mirror one L 10
device in place of the two-high stack, which doubles I3/I1 as the model reads it) by
vref_typical, and tests/faults/compensation_on_x.patch (the Miller capacitor's far plate back on
X) by supply_step (21.0 % at tt in Run W, doc/review_runs.md).

![Layout of cr_pnp8](doc/cr_pnp8_layout.png)
![Layout of cr_res](doc/cr_res_layout.png)

Before trim, VREF at code 0 spreads by 1.94 % one sigma over the 20 samples at tt (1.92-1.97 %
at the other corners) around 0.564 V, and the nominal part trims to code 13 at every corner;
the samples use codes 2 to 19. The spread doubled with the buffer: its source and sink
currents mismatch into an input offset of 1.72 mV one sigma (0.76 mV before), which reaches
VREF with a gain of 6.1 (doc/failures.md, "Amplifier offset of the buffered compensation").
VREF at code 31 is 1.167 times VREF at code 0, so a part stays in range while its untrimmed
VREF lies between 8.3 % below and 6.9 % above the nominal part's (the trim table in
doc/datasheet.md); the model's 1,000 parts a corner all trim in range (doc/model_records.md).

![Trimmed VREF against temperature at each corner](doc/vref_temp.png)

The curves are the trim bench's temperature sweeps from the `signoff run` above (extracted core),
plotted by `make plots`: each nominal part and its 20 mismatch samples, trimmed at 27 C.

The trimmed-error rows take the worst of 1.62, 1.8 and 1.98 V after a single trim at 1.8 V with
the tester's meter on VREF. The crossings of supply, temperature, process skews and passives
that no locked corner holds are recorded, failures too, in doc/crossings.md (`make crossings`).

The macro holds no logic (the trim pins are static levels), so it has no logic bench or digital
flow. The datasheet, with the curves of PSRR, start-up and noise at the five corners and the
trim table, is [doc/datasheet.md](doc/datasheet.md). The open items (startup_margin, the stretch
noise row, and the review findings that wait for later stages) are listed in signoff/pending,
which CI prints. Design
failures met so far are in doc/failures.md, and the review findings with the runs that cover
them in doc/design_review.rst (run outputs of the review variants: doc/review_runs.md).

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
in signoff/. Records too long for CI are make targets: `make crossings` (doc/crossings.md),
`make review-runs` (doc/review_runs.md), `make model-records` (doc/model_records.md: the
model's 1,000 parts a corner from block mismatch sigmas, trimmed), `make plots` and `make layout-plots` (doc/*.png), and
`make datasheet-runs` and `make datasheet-plots` (the curves of doc/datasheet.md). The datasheet
benches have [[bench]] entries in signoff/cacheref.toml that no row reads, and `signoff run`
leaves such benches out, so CI does not run them.

CI took 29 minutes (1744 s) on a fresh clone of 4c8ba70 with ../shared beside it, run alone on this
8-core machine (`.ci/run` with an empty HOME), just under its 30-minute aim; the trim rows (105
trims) and the model bench take most of it. Two clones run side by side took 55 minutes each.

## Layout of the project

| folder | what |
|---|---|
| xschem/ | leaf cells and their symbols; cr_pnp8, cr_res and cr_trim are typed out by scripts/gen_*.py |
| spice/cacheref.spice | cacheref_core (loop open between GAMP and GMIR) and the macro cacheref, hand-written |
| layout/ | Magic Tcl scripts of the drawn cells, cr_pnp8.tcl and cr_res.tcl (`make layout`) |
| benches/ | ngspice decks and their measurement includes |
| cacheref/ | the trim procedure (trim.py, `python3 -m cacheref.trim FILE.csv`), the trim bench, the model (model.py, blocks.py) and its bench |
| signoff/ | the macro's configuration, its locked limits, the drawn blocks' configurations (cr_pnp8.toml, cr_res.toml) and the open items |
| crossings/ | the configuration of the crossings run, outside signoff/ so that CI does not run it |
| scripts/ | netlist generators, the crossings and review-run records, the plot scripts |
| doc/ | the datasheet, design failures, the review table, the crossings, review-run and noise records, the plots |
| tests/ | pytest tests; their inputs in tests/cases/, planted faults in tests/faults/ |

## Trim

The code k = TRIM4..TRIM0 adds k steps of 1/8 unit (0.5 % of nominal R3) to R3, so VREF rises with
k; k = 0 is 8 % under nominal and k = 31 is 7.5 % over. Production trim measures VREF at 27 C and
1.8 V at codes 0 and 31 with a meter of at least 5 GOhm and at most 0.1 nA leakage, predicts the
code from the step with the switches' on-resistance, measures the codes either side, and keeps the
closest. A closed switch leaves its on-resistance in R3, so each set bit is about 35 uV short of
binary at tt.

## Model

cacheref/model.py solves the core's node equations at one temperature, supply and code, and
every number in it comes from a run of one block alone at the core's own levels
(cacheref/blocks.py):

| quantity | block run |
|---|---|
| emitter current against emitter voltage of Q1 and of the eight Q2 | cr_pnp8 (extracted), emitters swept |
| R2a, R2b, R1, R3 and the five segments | cr_res (extracted), every node held at the core's level |
| each switch's conductance at the code | cr_trim, the core's current down the chain, segments as ideal resistors |
| I1, I2, I3 against VSD | cr_mirror, gate set where M1 carries the core's current |
| input offset V_os | cr_amp, GAMP held at the mirror gate, TAIL fed with M4's current; V_os is where stage 2 sinks M0's current |
| noise densities at 1 kHz | .noise of cr_amp (input), cr_mirror (drains) and cr_pnp8 (emitters) |

The model bench (`signoff sim signoff/cacheref.toml model --corner C`) trims the macro with the
product procedure at 27 C and 1.8 V, sweeps it at the corner's supply from -20 to 85 C, runs the
blocks until the levels hold, and compares the model with the macro at the code that the macro
chose. The figures below are from the model bench's logs in Run U (d01877b) above
(extracted cr_pnp8 and cr_res; `signoff sim signoff/cacheref.toml model --corner C` gives the
same one corner at a time):

| figure | tt | slow_cold | fast_hot | skew_fs_cold | skew_sf_hot |
|---|---|---|---|---|---|
| largest model - macro difference, -20..85 C, mV | 0.0010 | 0.0010 | 0.0009 | 0.0009 | 0.0012 |
| code, macro and model's own trim | 13, 13 | 13, 13 | 13, 13 | 13, 13 | 13, 13 |
| tempco at that code, model and macro, ppm/C | 16.06, 16.06 | 17.93, 17.92 | 14.79, 14.78 | 15.48, 15.48 | 16.23, 16.22 |
| V_EB1 and dV_EB at 27 C, mV | 658.4, 54.45 | 659.6, 54.48 | 657.3, 54.41 | 659.2, 54.46 | 656.4, 54.41 |
| V_os at 27 C, mV, and its gain to VREF | -0.059, 6.13 | -0.079, 6.13 | -0.056, 6.13 | 0.002, 6.13 | -0.139, 6.13 |
| I3/I1 at 27 C | 1.00084 | 1.00089 | 1.00078 | 1.00085 | 1.00082 |
| noise at 1 kHz, model and macro .noise, uV/rtHz | 2.25, 2.25 | 2.12, 2.11 | 2.42, 2.41 | 1.94, 1.94 | 2.84, 2.84 |
| largest noise shares | amp 64 %, Q1 19 %, Q2 10 % | amp 59 %, Q1 22 %, Q2 12 % | amp 70 %, Q1 16 %, Q2 8 % | amp 66 %, Q1 16 %, Q2 9 % | amp 57 %, Q1 26 %, Q2 12 % |

The noise is taken where benches/noise.sp runs (code 16, the corner's temperature and supply).
The transfer of each source to VREF is the derivative of the solved VREF, so the loop is taken as
ideal at 1 kHz, and M0 and stage 2, which move all branches together, are left out. The kit's
W3p40 pnp carry 1/f noise six to ten times their shot noise at 1 kHz, so the array makes up
24-38 % of the total; the amplifier, with half its former tail current, makes most of the rest.

At 27 C the bench also prints the first-order form, VREF = (R3/R2)(V_EB1 + (R2/R1) dV_EB)
with the measured V_EB1 and dV_EB (0.60021 V at tt, code 13), beside the full solution
(0.60038 V); the difference is the offset and M3's VSD (I3/I1 of 1.0008).
The block benches `mirror` (m2_ratio, m3_ratio, m3_slope_pct_v) and `amp_offset` (vos_mv)
run the same blocks on their own, one mismatch sample a run, for the model's sigmas.

The model's records over 1,000 parts a corner (`make model-records`, doc/model_records.md) give
an untrimmed spread of about 1.8-1.9 % one sigma against 1.92-1.97 % on the 20 transistor samples,
nearly all of it the amplifier's offset (1.7-1.8 % of VREF); every part trims in range.
