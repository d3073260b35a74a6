# cacheref datasheet

cacheref is a 0.600 V current-mode bandgap reference (Banba topology), a hard macro on the
1.8 V devices of sky130A. It draws about 3.7 uA from a 1.62-1.98 V supply, works from -20 to
85 C into a 2 pF load and is trimmed once at 27 C with a 5-bit code on static pins. It is meant
for the retention regulator of SRAM caches that stay on while the cores sleep, so it has no
enable pin and starts by itself from any supply ramp. This datasheet is for revision B, whose
core is curvature-corrected (a third pnp Q3 on a flat bias and R4a, R4b from A and B to its
emitter), with the trim step of revision C (0.515 %, R2, R1 and R3 longer). Run C
(`signoff run signoff/cacheref.toml` on 73a861e) is the sign-off of this circuit; the curves,
the trim table, the untrimmed spread and the model's records below come from revision B's
resistor values (Run B, Run D and the records on 69bca77, 22e7b2d and fe0589b) and were not
rerun, so each names its run. Revision A's figures are kept in the section Revision history.

All figures below are simulations in ngspice. None comes from silicon.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | the only supply |
| VSS | ground | 0 V | ground, also the collector (substrate) and base of the pnp array |
| VREF | output | 0.600 V after trim | reference voltage, for a capacitive load of up to 2 pF (a gate) |
| TRIM4..TRIM0 | input | static CMOS levels, VSS or VDD | trim code k = TRIM4..TRIM0 in binary; VREF rises with k |

VREF has a DC source impedance of about R3, 820 kOhm. It must see no DC load: 1 nA drawn from
VREF moves it by about 0.8 mV (0.14 %), and a 10 MOhm meter would read it about 8 % low. The
trim pins drive one small inverter each and must sit at VSS or VDD. They are meant to be tied
off or driven from fuses or retention flops. Levels between the rails were not simulated.

## Operating conditions

| condition | min | max | note |
|---|---|---|---|
| VDD | 1.62 V | 1.98 V | |
| temperature | -20 C | 85 C | |
| load on VREF | | 2 pF | capacitive, no DC current |
| supply ramp from 0 V to VDD | 1 us | 1 ms | the ramps simulated; no enable and no power-on reset are needed |

## Electrical characteristics

The figures come from three runs. Run C is this circuit; Runs B and D are revision B's, whose
resistors differ (R2 60 units, R1 5.75, R3 fixed 28 1/3), and give the rows and curves that were
not rerun, each marked with its run:

- **Run C**: `signoff run` on every configuration on commit 73a861e (SIGNOFF OPEN, only the own
  row startup_margin open; cr_pnp8 and cr_res SIGNOFF PASS). Five corners, the trim rows with 20
  fixed-seed mismatch samples at each corner, the other rows the nominal part at each corner.
- **Run B**: `signoff run signoff/cacheref.toml` on commit 69bca77 (SIGNOFF OPEN, only the own
  row startup_margin open). Five corners. The trim rows use 20 fixed-seed mismatch samples at
  each corner, the other rows the nominal part at each corner. The model's figures are from
  the model bench's logs of the same run.
- **Run D**: `make datasheet-runs` on commit 22e7b2d, which calls
  `signoff sim signoff/cacheref.toml BENCH --corner C` once for each bench and corner
  (the calls are listed in build/datasheet/runs.md). These are nominal parts, without mismatch.
  `make datasheet-plots` drew the curves and the untrimmed spread from them and from
  `signoff sim signoff/cacheref.toml trim --samples 20` on the same commit (the seeds of Run B).

Revision A's figures (Runs U and D on d01877b and f7c50bc) are in the section Revision history.

In every run cr_pnp8 and cr_res ran extracted from their layouts (capacitance only), and
cr_mirror, cr_amp, cr_trim, cr_startup and cr_filter ran from their schematics with estimated
wire loads. That is the source of every figure here (signoff prints such figures as "on the
schematic", since some blocks are schematics). The
corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, high R and C), fast_hot (ff,
1.98 V, 85 C, low R and C), skew_fs_cold (fs, 1.62 V, -20 C) and skew_sf_hot (sf, 1.98 V,
85 C). "Typical" is tt. Minimum and maximum are taken over the five corners, and over the 20
mismatch samples of each corner where the row has them.

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| supply current | after a 10 us ramp, code 16 | 3.52 (slow_cold, D) | 3.72 | 4.38 (fast_hot, D) | uA | C (typ), D (min, max), supply bench |
| VREF, trimmed | 27 C, 1.62-1.98 V, after one trim at 1.8 V, 100 parts | 0.5986 | 0.5994 | 0.6018 | V | C, trim bench logs |
| VREF error, trimmed | as above, worst of each part | | 0.116 | 0.303 (skew_sf_hot) | % | C, trimmed_accuracy |
| tempco, trimmed (box, -20 to 85 C) | trim at 27 C, 100 parts | 6.1 | 6.64 (nominal part) | 53.4 (slow_cold) | ppm/C | C, trimmed_tempco, tempco_curvature |
| PSRR | worst from 1 Hz to 1 kHz | 48.0 (slow_cold) | 50.2 | 51.5 (fast_hot) | dB | C, psrr |
| PSRR | at 10 kHz | 30.1 (slow_cold) | 31.9 | 32.8 (fast_hot) | dB | D, psrr_curve |
| PSRR | worst from 1 Hz to 1 MHz, found at 28-40 kHz | 26.0 (skew_fs_cold) | 26.9 | 26.9 | dB | D, psrr_curve |
| VREF change on a supply step | 100 mV, 1 us edges, down and up where 1.62-1.98 V allows, code 16 | 0.53 (skew_sf_hot) | 0.55 | 0.59 (skew_fs_cold) | % | C, supply_step |
| start-up time | VREF within 1 % of final after VDD reaches 1.62 V; ramps of 1 us, 10 us and 1 ms; -20 and 85 C | 0 | 104.8 | 134.0 (slow_cold, -20 C, 1 us) | us | C, startup |
| output noise density | at 1 kHz | 2.97 (skew_fs_cold) | 3.41 | 4.20 (skew_sf_hot) | uV/rtHz | C, noise |
| output noise | 10 Hz to 100 kHz, rms | 386 (slow_cold) | 452 | 537 (fast_hot) | uV | D, noise_curve |
| phase margin of the loop | Tian probe at the mirror gate | 64.7 (fast_hot) | 67.6 | 71.2 (slow_cold) | deg | C, loop |
| unity-gain frequency of the loop | | 30.5 (skew_sf_hot) | 38.0 | 44.9 (skew_fs_cold) | kHz | C, loop |
| trim step | (VREF(31) - VREF(0)) / 31, 27 C, 1.8 V | 3.079 (skew_sf_hot) | 3.088 | 3.090 (slow_cold) | mV | C, trim bench logs; 0.515 % of VREF at tt, trim_step |
| trim switch on-resistance | -20 and 85 C | 16.9 | | 34.4 (slow_cold, 85 C) | Ohm | B, trim_switch_ron |

The tempco's typical is the nominal part at tt (own row tempco_curvature, at most 8 ppm/C, and
the stretch row tempco_typical); the 100 mismatch samples range from 7.6 to 49.2 ppm/C. A
start-up time of 0 means that VREF was already inside its 1 % band when VDD passed 1.62 V,
which is the case for every 1 ms ramp. The fast ramps take up to 131 us: the current buffer of
the compensation has its gate bias at VDD at power-up and comes on only as ND0-ND2 pull it
down, and until then the start-up fires several times before the loop holds
(doc/startup.png). The project's own rows add start-up at both supply ends (131.2 us worst,
slow_cold at 1.62 V, -20 C, 1 us ramp) and with an emulated amplifier input error of +-6 mV at
codes 0 and 31 (139.5 us worst, slow_cold), both in Run B; the own row that asks for 100 us is
missed (signoff/pending). The tempco and trimmed VREF rows are the only ones with mismatch.
The untrimmed spread below shows how much mismatch moves VREF before trim.

A step of the supply moves no charge through the Miller capacitor, whose far plate sits on a
VDD-referred node, so VREF moves by under 0.6 % on a 100 mV step with 1 us edges
(doc/supply_step.png).

PSRR is the loop's up to about 1 kHz. Above that it falls to its least, 26.0-26.9 dB at
28-40 kHz, and rises again where the 10 pF filter capacitor on VREF takes over. Revision B's
PSRR is 2.5-4.5 dB below revision A's, and its noise about 1.5 times higher: the amplifier's
noise, two thirds and more of the total, reaches VREF through the error gain, 8.9 against 6.1;
the PSRR loss was not broken down by source. Below about 1 kHz the noise is flicker noise, falling by
about 10 dB a decade, and it rolls off above about 30 kHz, where the loop's bandwidth ends and
the 10 pF filter takes over. The figures are estimates from .noise at the DC point.

The supply current has a locked row at tt only (3.88 uA in Run B). The crossings of the
corners (doc/crossings.md, `make crossings` on ae56994, the circuit of Run B, schematic labels
as above) measured at most 4.64 uA, at ss with low R and C, 1.62 V, -20 C; their least PSRR
was 47.8 dB (slow_cold at 85 C), a little under the plan's 48 dB budget for the crossings,
and their least phase margin 64.7 deg.

## Curves

![PSRR against frequency at the five corners](psrr.png)

![VREF after supply ramps of 1 us, 10 us and 1 ms at the five corners, -20 and 85 C](startup.png)

![VREF through 100 mV supply steps with 1 us edges at the five corners](supply_step.png)

![Output noise density at the five corners](noise.png)

![Trimmed VREF against temperature at each corner, with revision A's nominal part at tt](vref_temp.png)

psrr.png, startup.png, supply_step.png and noise.png are drawn by `make datasheet-plots` from
Run D. The start-up and supply-step curves are at code 16, two codes above the nominal part's
14, so they settle near 0.607 V. vref_temp.png is drawn by `make plots` from the trim bench's
temperature sweeps of `signoff sim signoff/cacheref.toml trim --samples 20` on 22e7b2d (the
circuit and seeds of Run B): the nominal part of each corner and its 20 mismatch samples, each
trimmed at 27 C. The dashed grey curve is revision A's nominal part at tt, from
`signoff sim signoff/cacheref.toml trim --corner tt --samples 0` on d01877b (16.1 ppm/C, about
1 mV of curvature), beside revision B's (6.38 ppm/C, about 0.4 mV).

## Trim

The code k adds k steps of 1/6 of a resistor unit (0.515 % of nominal R3) to R3. Each bit's
segment (1/6, 1/3, 2/3, 4/3 and 8/3 unit, groups of units in parallel and in series) is shorted
by an NMOS switch while the bit is low. A closed switch leaves its on-resistance in R3, so each
set bit adds a little less than its binary weight. In Run C the step from code 0 to 31 is
3.079-3.090 mV at the five corners, 0.515 % of VREF at the nominal code at tt (own row
trim_step, 0.513-0.52 %), so 31 steps span 16 % of VREF; the nominal part trims to code 15 (16
at skew_sf_hot) and the 100 samples to codes 10-26. Revision A's step was 1/8 unit (0.5 %,
about 3.0 mV), revision B's 1/6 unit with R3 at 30.67 units at the nominal code (0.54 %, 3.21-3.29
mV); revision C keeps 1/6 unit with R3 at 32 units there, and R2 and R1 lengthened to match.

The table below is revision B's (R3 fixed at 28 1/3 units) and was not rerun.

Trim table of the nominal part at tt (27 C, 1.8 V, the tester's meter on VREF), Run D,
`signoff sim signoff/cacheref.toml trim_table --corner tt` on 22e7b2d. Each code is a
transient from the supply ramp, as the trim bench runs it. The step is VREF at that code less
VREF at the code below.

| code | step, mV | VREF, V |
|---|---|---|
| 0 |  | 0.55489 |
| 1 | 3.216 | 0.55810 |
| 2 | 3.234 | 0.56134 |
| 3 | 3.215 | 0.56455 |
| 4 | 3.252 | 0.56781 |
| 5 | 3.215 | 0.57102 |
| 6 | 3.233 | 0.57425 |
| 7 | 3.214 | 0.57747 |
| 8 | 3.269 | 0.58074 |
| 9 | 3.213 | 0.58395 |
| 10 | 3.231 | 0.58718 |
| 11 | 3.213 | 0.59039 |
| 12 | 3.249 | 0.59364 |
| 13 | 3.212 | 0.59686 |
| 14 | 3.230 | 0.60009 |
| 15 | 3.211 | 0.60330 |
| 16 | 3.285 | 0.60658 |
| 17 | 3.211 | 0.60979 |
| 18 | 3.229 | 0.61302 |
| 19 | 3.210 | 0.61623 |
| 20 | 3.247 | 0.61948 |
| 21 | 3.209 | 0.62269 |
| 22 | 3.227 | 0.62591 |
| 23 | 3.209 | 0.62912 |
| 24 | 3.264 | 0.63239 |
| 25 | 3.208 | 0.63559 |
| 26 | 3.226 | 0.63882 |
| 27 | 3.207 | 0.64203 |
| 28 | 3.244 | 0.64527 |
| 29 | 3.207 | 0.64848 |
| 30 | 3.225 | 0.65170 |
| 31 | 3.206 | 0.65491 |

In revision B the nominal part trimmed to code 14 (0.60009 V). VREF(31) is 1.180 times VREF(0), so a part
trims in range while its VREF at code 0 lies between 0.508 V and 0.600 V, that is 8.4 % below
to 8.1 % above the nominal part's 0.5549 V.

### Production trim

Trim is done once, at 27 C and VDD = 1.8 V, with a meter of at least 5 GOhm input resistance
and at most 0.1 nA leakage on VREF. A 10 MOhm meter reads about 8 % low and gives a wrong
code. The procedure is product code (cacheref/trim.py):

1. Measure VREF at codes 0 and 31.
2. Take the step as (VREF(31) - VREF(0)) / (31 - 5 x 0.0085), where 0.0085 is the switch
   on-resistance (about 38 Ohm) over the step resistor (1/6 unit, 4.45 kOhm).
3. Predict VREF at each code on that line, with the on-resistance of the closed switches,
   and pick the code k nearest 0.600 V.
4. Measure codes k - 1, k and k + 1 and keep the one nearest 0.600 V.

The procedure refuses a part whose VREF is not a number, lies below 0.45 V (not the working
state), whose span from code 0 to 31 is off the design by more than a factor of 2, or whose
measured codes lie more than two steps off the predicted line. With the measurements in a CSV
file with the columns code and vref, `python3 -m cacheref.trim FILE.csv` prints the code,
whether 0.600 V lay in range, and the predicted and measured residuals in percent.

In Run B the procedure trimmed all 100 mismatch samples in range (codes 9 to 24). The worst
trimmed error was 0.312 % over 1.62, 1.8 and 1.98 V after the single trim at 1.8 V.

### Untrimmed spread

VREF at code 0 before trim, at 27 C and 1.8 V with the meter on, from the trim bench's logs
(the first line of each sample's log), 20 mismatch samples at each corner, as
`make datasheet-plots` computes it from `signoff sim signoff/cacheref.toml trim --samples 20`
on 22e7b2d (the circuit and seeds of Run B, which gives the same codes). These 20 samples a
corner fall low on the amplifier's offset (1.15-1.19 mV one sigma on them, 1.46 mV at tt by the
sensitivity split), so the design's spread is wider than the table's.

| corner | mean, V | one sigma, mV | one sigma, % | least, V | greatest, V | codes chosen | trimmed VREF at 27 C, V |
|---|---|---|---|---|---|---|---|
| tt | 0.5485 | 11.31 | 2.06 | 0.5272 | 0.5696 | 9-24 | 0.5987-0.6018 |
| slow_cold | 0.5491 | 11.40 | 2.08 | 0.5275 | 0.5705 | 9-24 | 0.5985-0.6018 |
| fast_hot | 0.5479 | 11.14 | 2.03 | 0.5270 | 0.5684 | 10-24 | 0.5985-0.6018 |
| skew_fs_cold | 0.5491 | 11.47 | 2.09 | 0.5272 | 0.5702 | 9-24 | 0.5985-0.6019 |
| skew_sf_hot | 0.5472 | 11.15 | 2.04 | 0.5268 | 0.5684 | 10-24 | 0.5986-0.6017 |

The nominal part sits at 0.5549 V at code 0 at tt (0.5534-0.5557 V at the other corners), a
little above the samples' mean: the kit's mismatch draws are not centred on the nominal part.

The samples draw every device of the kit's mismatch model, so the spread holds the
amplifier's offset, the mirror's ratio errors (M5 against M1 now among them), the resistor
ratios and the pnp array together: the kit's combined models give pnp_05v5_W3p40L3p40 IS and
BF mismatch, which the samples draw for each of the ten devices. The amplifier's input offset
is 1.15-1.19 mV one sigma on these 20 samples a corner of the amp_offset bench, and 1.46 mV at
tt by the sensitivity split, both on the schematic amplifier (the samples from `make
model-records` on fe0589b, doc/model_records.md; the split, each gate's sensitivity in that
bench's solve times the kit's threshold sigma, in doc/failures.md, "Revision C: the amplifier's
offset against its start-up"; revision A's buffer gave 1.72 mV at its higher currents). It
reaches VREF at code 0 with a gain of 8.2 (8.9 at the nominal code; 6.1 in revision A), about
9.6-10 mV one sigma on these samples, most of their 11.1-11.5 mV. The split of the spread by source is in the Model section below.

## Area

| part | area, um2 | source |
|---|---|---|
| cr_pnp8, 1:8 pnp array and Q3 | 1054 | drawn; `signoff run signoff/cr_pnp8.toml` on 73a861e (Run C), cr_pnp8.area_um2 |
| cr_res, resistor array with R4a, R4b and the trim segments | 26362 | drawn; `signoff run signoff/cr_res.toml` on 73a861e (Run C), cr_res.area_um2 |
| cr_mirror, cr_amp, cr_trim, cr_startup, cr_filter | about 20900 | estimate, not drawn |
| macro | about 48300 (0.048 mm2) | sum, without top-level wiring and pin placement |

The estimate sums the device areas in the schematics' netlists (build/netlist/*.spice on
69bca77) and allows for what a layout adds around them:

| devices | drawn area, um2 | factor | estimate, um2 |
|---|---|---|---|
| MIM capacitors (Cc in cr_amp 2043, the 10 pF of cr_filter 5000) | 7043 | 1.2, for the border and spacing | 8452 |
| MOS gates, W x L (cr_amp 3940, cr_mirror 854, cr_startup 143, cr_trim 28) | 4965 | 2.5, for diffusions, contacts, wells and spacing | 12412 |

Revision B added M5 (200 um2 of gate) to cr_mirror, widened ND0-ND2 in cr_amp, and grew cr_res
from 14621 um2 (160 strips) to 25922 um2 (235 strips: R4a and R4b, R2 at 60 units, the sixth-unit
segments, and more metal 2 tracks); revision C's trim step took it to 26362 um2 (239 strips: R2
at 62 1/2 units, R1 at 6, R3 fixed at 29 1/2). Revision A's macro estimate was about 0.036 mm2. The plan's
budget for the whole macro drawn is 0.045 mm2; at 0.048 mm2 the estimate is over it unless the
MIM capacitors, which lie between metal 3 and metal 4, are placed over the transistors, which
would save up to about 8500 um2. The estimate does not assume it.

![Layout of cr_pnp8: 3 x 3 common-centroid pnp array with a dummy ring](cr_pnp8_layout.png)

![Layout of cr_res: one row of interdigitated res_high_po units with dummies and a guard ring](cr_res_layout.png)

The layout pictures are drawn by `make layout-plots` from the GDS that the Magic scripts in
layout/ write.

## Logic

The macro holds no logic: the trim pins are static levels that drive the switches through one
inverter each. There is therefore no logic bench and no digital flow.

## Model

The Python model (cacheref/model.py) solves the core's node equations at one temperature, supply
and trim code, node C (Q3's emitter) among them. Every number in it comes from a run of one
block alone, held at the core's own levels: the pnp array's emitter curves (Q1, the Q2 group and
Q3), the resistors (R4a and R4b included), the trim switches, the mirror's branch currents
against drain voltage (M5's included) and the amplifier's input offset. The model bench
(`signoff sim signoff/cacheref.toml model --corner C`, one corner at a time) trims the macro,
sweeps it from -20 to 85 C and compares it with the model at the macro's code. The model meets
the macro within 0.0012-0.0016 mV at the five corners, picks the same code (14) at each, gives
its tempco within 0.01 ppm/C and Q3's emitter within 0.01 mV (Run B, the model bench's logs; the
table is in the README, section Model). Its noise at 1 kHz lies within 0.02 uV/rtHz of the
macro's .noise at every corner.

The fit of the curvature branch is the model's too (`make fit`, Run K in doc/design_review.rst):
eta 5.65 from Q1 at a fixed current, R4 = R2/(eta - 1) = 12.9 units by the first-order rule,
and the circuit's 21 units predicted at 6.38 ppm/C at tt, as the macro gives. The README
(section "Revision B") says why R4 is not at the fit's optimum.

The figures below are from the model, not from transistors. They come from `make model-records`
(doc/model_records.md) on fe0589b, the circuit of Run B. The sigma of each mismatch source was
taken from 20 fixed-seed mismatch samples of its block run at each corner (amp_offset and mirror
on the schematics, the resistor ratios and the pnp array's emitter drop on the extracted cr_res
and cr_pnp8; Q3 against Q1 as 4/3 of the array's drop, correlated with it, as the kit draws each
device's IS alone). The amplifier's sigma is thus the 1.15-1.19 mV of samples 1-20, which fall
low (1.46 mV at tt by the sensitivity split), so the model's untrimmed spread and its share of
parts that trim in range are optimistic. The model then drew 1,000 parts a corner from those
sigmas, at 27 C and 1.8 V with the tester's meter, trimmed each with the product procedure, and
swept each trimmed part over the trim bench's temperatures at the corner's supply.

| figure (model, 1,000 parts a corner) | tt | slow_cold | fast_hot | skew_fs_cold | skew_sf_hot |
|---|---|---|---|---|---|
| untrimmed VREF at code 0, mean, V | 0.5550 | 0.5556 | 0.5543 | 0.5558 | 0.5535 |
| untrimmed one sigma, mV | 10.75 | 10.91 | 10.74 | 11.33 | 10.54 |
| untrimmed one sigma, % | 1.94 | 1.96 | 1.94 | 2.04 | 1.90 |
| amplifier input offset, one sigma (amp_offset bench at 27 C, 1.8 V), mV | 1.17 | 1.15 | 1.19 | 1.19 | 1.15 |
| gain from the offset to VREF at code 0 | 8.23 | 8.22 | 8.23 | 8.22 | 8.23 |
| amplifier offset referred to VREF before trim, one sigma, mV (%) | 9.62 (1.73) | 9.62 (1.73) | 9.74 (1.76) | 10.05 (1.81) | 9.53 (1.72) |
| parts that trim in range | 1000 of 1000 | 1000 of 1000 | 1000 of 1000 | 1000 of 1000 | 1000 of 1000 |
| codes chosen | 4-26 | 4-26 | 4-26 | 3-27 | 5-27 |
| residual after trim at 27 C and 1.8 V, worst, % | +0.308 | +0.308 | +0.302 | +0.309 | +0.302 |
| residual after trim, one sigma, % | 0.157 | 0.157 | 0.155 | 0.155 | 0.154 |
| trimmed tempco, nominal part / median / worst, ppm/C | 6.38 / 8.1 / 27.8 | 5.93 / 8.2 / 28.0 | 7.50 / 8.6 / 30.9 | 5.20 / 7.2 / 29.9 | 8.72 / 9.5 / 32.8 |

The 1,000 parts reach codes 3 and 27. The split of the untrimmed spread by source, each source
drawn alone on the same 1,000 draws (tt; the other corners are within a few points, doc/model_records.md):

| source alone (model, tt) | one sigma at VREF, mV | share of the variance |
|---|---|---|
| amplifier offset | 9.87 | 84 % |
| mirror, M2/M1, M3/M1 and M5/M1 together | 3.93 | 13 % |
| pnp array emitter drop | 0.39 | 0.1 % |
| R2b/R2a | 0.39 | 0.1 % |
| R3/R2a | 0.38 | 0.1 % |
| R2a/R1 | 0.33 | 0.1 % |
| Q3 against Q1 | 0.11 | 0.01 % |

The every-sample tempco (locked at 80 ppm/C) against what is curvature and what is slope: the
box of each trimmed curve is split into its curvature (the box of what is left once its
least-squares straight line is taken off) and its slope (the rest). The nominal part's box at
tt, 0.40 mV, is 94 % curvature: the residual curvature of the corrected core, about 0.38 mV
over -20..85 C where revision A's was about 1 mV. The worst of the 1,000 parts at each corner
(the same draw, part 133, at code 26) has a box of 1.75-2.07 mV (27.8-32.8 ppm/C), of which
23-27 % is curvature and 73-77 % slope. By source, with that part's draws applied one at a time:

| source alone, the worst part (model, tt) | tempco, ppm/C | box, mV | curvature, mV | slope, mV |
|---|---|---|---|---|
| all together | 27.8 | 1.749 | 0.473 (27 %) | 1.276 (73 %) |
| amplifier offset | 16.9 | 1.063 | 0.432 (41 %) | 0.631 (59 %) |
| mirror M2/M1, M3/M1 and M5/M1 | 8.2 | 0.515 | 0.385 (75 %) | 0.130 (25 %) |
| R2b/R2a | 8.0 | 0.503 | 0.378 (75 %) | 0.125 (25 %) |
| pnp array emitter drop | 8.1 | 0.513 | 0.379 (74 %) | 0.134 (26 %) |
| R2a/R1 | 6.7 | 0.420 | 0.378 (90 %) | 0.042 (10 %) |
| Q3 against Q1 | 6.6 | 0.413 | 0.379 (92 %) | 0.034 (8 %) |
| R3/R2a | 6.4 | 0.403 | 0.379 (94 %) | 0.024 (6 %) |

So the goal for every sample is set by slope, not curvature: the corrected core leaves about
0.4 mV of curvature (6-7 ppm/C) in every part, and the rest of a bad part's box is the slope
that its amplifier offset (about half), its mirror ratios and its resistor and pnp ratios add.
Over 1,000 parts the model's worst is 27.8-32.8 ppm/C, well under the 80 ppm/C of the locked
row; the 20 transistor samples of Run B reach 49.2 ppm/C (slow_cold), so the model's tempco
tail is narrower than the transistors'. The transistors' median over the 20 samples a corner is
15.6-19.8 ppm/C against the model's 7.2-9.5, while the nominal parts agree (6.38, 5.93, 7.50,
5.20 and 8.72 ppm/C in both). The transistors' worst part (slow_cold, sample 17, code 11) is an
almost straight slope of about -3.1 mV over 105 C from a part near the nominal code, which no
draw of the model's reproduces: the model applies its draws unchanged at every temperature (the
emitter drops scaled with absolute temperature), so an offset or ratio that drifts with
temperature is missing from it. That is the likely cause of the gap; it was not run further.

The goal for every sample that the record sets is 35 ppm/C, the model's worst (32.8 ppm/C at
skew_sf_hot) with a little room. The transistors miss it (49.2 ppm/C worst in Run B, under the
locked 80); it stays open in signoff/pending (model/tempco_tail) until the model carries the
mismatch's temperature drift.

## Revision history

Revision B (this datasheet) replaced the first-order core with the curvature-corrected one in
the same macro, pins and configuration. Revision A, the first-order core, was signed off in
Run U (`signoff run signoff/cacheref.toml` on d01877b, SIGNOFF OPEN with only startup_margin
open) and its curves in Run D (`make datasheet-runs` on f7c50bc), on the same netlist labels
(cr_pnp8 and cr_res extracted, the other blocks schematics):

| figure | revision A | revision B | run, revision A |
|---|---|---|---|
| R2 / R1 / R3 fixed / R4, units | 51 / 4.75 / 23 / none | 60 / 5.75 / 28 1/3 / 21 | |
| trim step (LSB) | 1/8 unit, 0.5 % of nominal R3 | 1/6 unit, 0.54 % | |
| supply current at tt, uA | 3.83 | 3.88 | U |
| trimmed tempco at tt, nominal part, ppm/C | 16.1 | 6.38 | U |
| trimmed tempco, worst of 100 samples, ppm/C | 35.5 | 49.2 | U |
| trimmed VREF error at 27 C, worst of 100 samples, % | 0.289 | 0.312 | U |
| PSRR, DC to 1 kHz, least, dB | 52.5 | 48.3 | U |
| phase margin, least, deg | 70.8 | 64.7 | U |
| start-up, worst, us | 170.7 | 131.2 | U |
| supply step, worst, % | 0.43 | 0.58 | U |
| noise at 1 kHz, tt, uV/rtHz | 2.25 | 3.33 | U |
| gain from an input error to VREF (model bench) | 6.13 | 8.89 | U |
| untrimmed one sigma at code 0, tt, 20 samples, % | 1.94 | 2.06 | U |
| trim codes of the 100 samples (nominal part) | 2-19 (13) | 9-24 (14) | U |
| cr_res area, um2 | 14621 | 25922 | signoff/cr_res.toml on ff94ed8 |

Revision A's tempco curve at tt is drawn dashed beside revision B's in vref_temp.png.

## What was not run

- The macro as a whole was not laid out or extracted. cr_mirror, cr_amp, cr_trim, cr_startup
  and cr_filter are schematics with estimated wire loads in every figure here; so M5's place in
  the mirror's common centroid is not drawn yet.
- Supply current, PSRR, noise, phase margin and start-up were run on the nominal part at each
  corner, not with mismatch. The start-up rows emulate a +-6 mV amplifier input error instead.
- The trim table was run at tt only, without mismatch.
- Noise below 1 Hz (the 0.1-10 Hz band) and above 1 MHz, and PSRR above 1 MHz, were not run.
- Load steps and trim-pin levels between the rails were not run. Supply steps were run on the
  nominal part at code 16 only, 100 mV with 1 us edges at each corner's own supply.
- The split of the untrimmed spread and of the trimmed tempco by source, the share in range
  over 1,000 parts and the residual after trim come from the model only, with the block sigmas
  from 20 mismatch samples a corner. No transistor run holds 1,000 parts.
- The fit's candidates (R4 11-14 units, M5 up to twice M1) were run in the model only, not as
  circuits.
