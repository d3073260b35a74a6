# cacheref datasheet

cacheref is a 0.600 V current-mode bandgap reference (Banba topology), a hard macro on the
1.8 V devices of sky130A. It draws about 4.1 uA from a 1.62-1.98 V supply, works from -20 to
85 C into a 2 pF load and is trimmed once at 27 C with a 5-bit code on static pins. It is meant
for the retention regulator of SRAM caches that stay on while the cores sleep, so it has no
enable pin and starts by itself from any supply ramp.

All figures below are simulations in ngspice. None comes from silicon.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | the only supply |
| VSS | ground | 0 V | ground, also the collector (substrate) and base of the pnp array |
| VREF | output | 0.600 V after trim | reference voltage, for a capacitive load of up to 2 pF (a gate) |
| TRIM4..TRIM0 | input | static CMOS levels, VSS or VDD | trim code k = TRIM4..TRIM0 in binary; VREF rises with k |

VREF has a DC source impedance of about R3, 667 kOhm. It must see no DC load: 1 nA drawn from
VREF moves it by about 0.7 mV (0.11 %), and a 10 MOhm meter would read it about 6 % low. The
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

The figures come from two runs on the same circuit (no file under xschem/, spice/ or layout/
changed between them):

- **Run S**: `signoff run signoff/cacheref.toml` on commit ff94ed8 (SIGNOFF OPEN, only the
  model row open, as its model was not built then). Five corners. The trim rows use 20
  fixed-seed mismatch samples at each corner, the other rows the nominal part at each corner.
  `signoff run signoff/cacheref.toml` on commit 48b3ed3 (Run T, with the model; SIGNOFF PASS)
  gave the same figure on every row of Run S, and the model's figures below are from Run T.
- **Run D**: `make datasheet-runs` on commit df95d15, which calls
  `signoff sim signoff/cacheref.toml BENCH --corner C` once for each bench and corner
  (the calls are listed in build/datasheet/runs.md). These are nominal parts, without mismatch.

In both runs cr_pnp8 and cr_res ran extracted from their layouts (capacitance only), and
cr_mirror, cr_amp, cr_trim, cr_startup and cr_filter ran from their schematics with estimated
wire loads. That is the source of every figure here (signoff prints such figures as "on the
schematic", since some blocks are schematics). The
corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, high R and C), fast_hot (ff,
1.98 V, 85 C, low R and C), skew_fs_cold (fs, 1.62 V, -20 C) and skew_sf_hot (sf, 1.98 V,
85 C). "Typical" is tt. Minimum and maximum are taken over the five corners, and over the 20
mismatch samples of each corner where the row has them.

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| supply current | after a 10 us ramp, code 16 | 3.71 (slow_cold) | 4.09 | 4.60 (fast_hot) | uA | D, supply bench |
| VREF, trimmed | 27 C, 1.62-1.98 V, after one trim at 1.8 V, 100 parts | 0.5986 | 0.5990 | 0.6016 | V | S, trim bench logs |
| VREF error, trimmed | as above, worst of each part | | 0.169 | 0.268 (tt, sample 5) | % | S, trimmed_accuracy |
| tempco, trimmed (box, -20 to 85 C) | trim at 27 C, 100 parts | 10.3 | 17.5 | 36.4 (slow_cold, sample 11) | ppm/C | S, trimmed_tempco |
| PSRR | worst from 1 Hz to 1 kHz | 52.5 (skew_sf_hot) | 54.7 | 56.0 (fast_hot) | dB | S, psrr (D gives the same) |
| PSRR | at 10 kHz | 14.7 (skew_sf_hot) | 17.7 | 20.2 (skew_fs_cold) | dB | D, psrr_curve |
| PSRR | worst from 1 Hz to 1 MHz, found at 50-71 kHz | -1.0 (fast_hot) | 0.1 | 1.1 | dB | D, psrr_curve |
| start-up time | VREF within 1 % of final after VDD reaches 1.62 V; ramps of 1 us, 10 us and 1 ms; -20 and 85 C | 0 | 40.4 | 191.6 (skew_sf_hot, 85 C, 1 ms) | us | S, startup |
| output noise density | at 1 kHz | 1.57 (skew_fs_cold) | 1.80 | 2.31 (skew_sf_hot) | uV/rtHz | S, noise (D gives the same) |
| output noise | 10 Hz to 100 kHz, rms | 201 | 226 | 272 (skew_sf_hot) | uV | D, noise_curve |
| phase margin of the loop | Tian probe at the mirror gate | 59.2 (fast_hot) | 62.3 | 66.0 (slow_cold) | deg | S, loop |
| unity-gain frequency of the loop | | 40.7 (skew_sf_hot) | 51.1 | 62.8 (skew_fs_cold) | kHz | S, loop |
| trim step | tt, codes 1 to 31 | 3.00 | 3.02 | 3.10 | mV | D, trim_table |
| trim switch on-resistance | -20 and 85 C | 16.9 | | 34.4 (slow_cold, 85 C) | Ohm | S, trim_switch_ron |

A start-up time of 0 means that VREF was already inside its 1 % band when VDD passed 1.62 V,
which is the case for every 1 ms ramp but the one at skew_sf_hot, 85 C. There VREF enters the
band 10-16 us after the ramp ends, and the ramp passes 1.62 V 182 us before it ends. The
project's own rows add start-up at both supply ends (197.6 us worst, slow_cold at 1.98 V, 85 C,
1 ms ramp) and with an emulated amplifier input error of +-6 mV at codes 0 and 31 (196.2 us
worst, skew_sf_hot), both in Run S. The tempco and trimmed VREF rows are the only ones with
mismatch. The untrimmed spread below shows how much mismatch moves VREF before trim.

PSRR is the loop's up to about 1 kHz. Above that it falls by about 20 dB a decade, and
between roughly 30 kHz and 100 kHz a supply ripple reaches VREF with little or no
attenuation (at fast_hot it is 1 dB larger on VREF than on VDD, at 63 kHz). Above 100 kHz
the 10 pF filter capacitor on VREF takes over. A regulator that follows VREF should filter
supply ripple in that band, or place the macro behind a quiet supply. Below about 1 kHz the
noise is flicker noise, falling by about 10 dB a decade from 43 uV/rtHz at 1 Hz (tt), and it
rolls off above about 30 kHz, where the loop's bandwidth ends and the 10 pF filter takes over. The figures are estimates from .noise at the DC
point.

The supply current has a locked row at tt only (4.09 uA in Run S). The crossings of the
corners (doc/crossings.md, `make crossings` on 4b9ad2c, schematic labels as above) measured
at most 4.87 uA, at ss with low R and C, 1.62 V, -20 C.

## Curves

![PSRR against frequency at the five corners](psrr.png)

![VREF after supply ramps of 1 us, 10 us and 1 ms at the five corners, -20 and 85 C](startup.png)

![Output noise density at the five corners](noise.png)

![Trimmed VREF against temperature at each corner](vref_temp.png)

psrr.png, startup.png and noise.png are drawn by `make datasheet-plots` from Run D. The
start-up curves are at code 16, the untrimmed middle code, so they settle near 0.611 V.
vref_temp.png is drawn by `make plots` from the trim bench's temperature sweeps in Run S:
the nominal part of each corner and its 20 mismatch samples, each trimmed at 27 C.

## Trim

The code k adds k steps of 1/8 of a resistor unit (0.5 % of nominal R3) to R3. Each bit's
segment is shorted by an NMOS switch while the bit is low. A closed switch leaves its
on-resistance in R3, so each set bit adds a little less than its binary weight, and the
steps alternate between about 3.00 mV and 3.10 mV. Every step is positive, so the code is
monotonic.

Trim table of the nominal part at tt (27 C, 1.8 V, the tester's meter on VREF), Run D,
`signoff sim signoff/cacheref.toml trim_table --corner tt` on df95d15. Each code is a
transient from the supply ramp, as the trim bench runs it. The step is VREF at that code less
VREF at the code below.

| code | step, mV | VREF, V |
|---|---|---|
| 0 | | 0.56257 |
| 1 | 3.009 | 0.56558 |
| 2 | 3.032 | 0.56862 |
| 3 | 3.008 | 0.57162 |
| 4 | 3.054 | 0.57468 |
| 5 | 3.008 | 0.57769 |
| 6 | 3.030 | 0.58072 |
| 7 | 3.007 | 0.58372 |
| 8 | 3.076 | 0.58680 |
| 9 | 3.007 | 0.58981 |
| 10 | 3.029 | 0.59283 |
| 11 | 3.006 | 0.59584 |
| 12 | 3.052 | 0.59889 |
| 13 | 3.005 | 0.60190 |
| 14 | 3.028 | 0.60493 |
| 15 | 3.005 | 0.60793 |
| 16 | 3.097 | 0.61103 |
| 17 | 3.004 | 0.61403 |
| 18 | 3.027 | 0.61706 |
| 19 | 3.004 | 0.62006 |
| 20 | 3.050 | 0.62311 |
| 21 | 3.003 | 0.62612 |
| 22 | 3.026 | 0.62914 |
| 23 | 3.003 | 0.63215 |
| 24 | 3.072 | 0.63522 |
| 25 | 3.002 | 0.63822 |
| 26 | 3.025 | 0.64124 |
| 27 | 3.002 | 0.64425 |
| 28 | 3.048 | 0.64729 |
| 29 | 3.001 | 0.65029 |
| 30 | 3.024 | 0.65332 |
| 31 | 3.001 | 0.65632 |

The nominal part trims to code 12 (0.59889 V). VREF(31) is 1.167 times VREF(0), so a part
trims in range while its VREF at code 0 lies between 0.514 V and 0.600 V, that is 8.6 % below
to 6.7 % above the nominal part's 0.5626 V.

### Production trim

Trim is done once, at 27 C and VDD = 1.8 V, with a meter of at least 5 GOhm input resistance
and at most 0.1 nA leakage on VREF. A 10 MOhm meter reads about 6 % low and gives a wrong
code. The procedure is product code (cacheref/trim.py):

1. Measure VREF at codes 0 and 31.
2. Take the step as (VREF(31) - VREF(0)) / (31 - 5 x 0.0115), where 0.0115 is the switch
   on-resistance over the step resistor at tt, 27 C.
3. Predict VREF at each code on that line, with the on-resistance of the closed switches,
   and pick the code k nearest 0.600 V.
4. Measure codes k - 1, k and k + 1 and keep the one nearest 0.600 V.

The procedure refuses a part whose VREF is not a number, lies below 0.5 V (not the working
state), whose span from code 0 to 31 is off the design by more than a factor of 2, or whose
measured codes lie more than two steps off the predicted line. With the measurements in a CSV
file with the columns code and vref, `python3 -m cacheref.trim FILE.csv` prints the code,
whether 0.600 V lay in range, and the predicted and measured residuals in percent.

In Run S the procedure trimmed all 100 mismatch samples in range (codes 10 to 17). The worst
trimmed error was 0.268 % over 1.62, 1.8 and 1.98 V after the single trim at 1.8 V, and the
prediction lay within 0.029 % of the measured residual in all 105 trims.

### Untrimmed spread

VREF at code 0 before trim, at 27 C and 1.8 V with the meter on, from the trim bench's logs of
Run S (the first line of each log under build/signoff/cacheref/spec/trim), 20 mismatch samples
at each corner. The spread is computed by `make datasheet-plots`.

| corner | mean, V | one sigma, mV | one sigma, % | least, V | greatest, V | codes chosen | trimmed VREF at 27 C, V |
|---|---|---|---|---|---|---|---|
| tt | 0.5620 | 5.30 | 0.94 | 0.5500 | 0.5688 | 10-17 | 0.5988-0.6016 |
| slow_cold | 0.5627 | 5.42 | 0.96 | 0.5506 | 0.5698 | 10-17 | 0.5986-0.6015 |
| fast_hot | 0.5613 | 5.14 | 0.92 | 0.5497 | 0.5678 | 11-17 | 0.5986-0.6015 |
| skew_fs_cold | 0.5624 | 5.35 | 0.95 | 0.5503 | 0.5691 | 10-17 | 0.5987-0.6016 |
| skew_sf_hot | 0.5610 | 5.26 | 0.94 | 0.5491 | 0.5680 | 10-17 | 0.5986-0.6013 |

The samples draw every device of the kit's mismatch model, so the spread holds the
amplifier's offset, the mirror's ratio errors, the resistor ratios and the pnp array together:
the kit's combined models give pnp_05v5_W3p40L3p40 IS and BF mismatch (0.13 and 0.45 times
the sigmas of the W0p68 device), which the samples draw for each of the nine devices. The split of the spread by source, with the amplifier
offset referred to VREF alone, is in the Model section below. It comes from the model: the
offset gives 4.2-4.6 mV one sigma at VREF (0.75-0.81 %), 59-66 % of the variance, and the
mirror's ratios most of the rest.

## Area

| part | area, um2 | source |
|---|---|---|
| cr_pnp8, 1:8 pnp array | 1054 | drawn; `signoff run signoff/cr_pnp8.toml` on ff94ed8, cr_pnp8.area_um2 |
| cr_res, resistor array with trim segments | 14621 | drawn; `signoff run signoff/cr_res.toml` on ff94ed8, cr_res.area_um2 |
| cr_mirror, cr_amp, cr_trim, cr_startup, cr_filter | about 20200 | estimate, not drawn |
| macro | about 35900 (0.036 mm2) | sum, without top-level wiring and pin placement |

The estimate sums the device areas in the schematics' netlists (build/netlist/*.spice on
d01877b) and allows for what a layout adds around them:

| devices | drawn area, um2 | factor | estimate, um2 |
|---|---|---|---|
| MIM capacitors (Cc in cr_amp 2043, the 10 pF of cr_filter 5000) | 7043 | 1.2, for the border and spacing | 8452 |
| MOS gates, W x L (cr_amp 3880, cr_mirror 654, cr_startup 143, cr_trim 28) | 4705 | 2.5, for diffusions, contacts, wells and spacing | 11762 |

The first cut's estimate (df95d15) was about 0.040 mm2: the replica capacitor and half of Cc
(4086 um2 of MIM) and Rz went with the buffered compensation.

The MIM capacitors lie between metal 3 and metal 4, so a layout could place them over the
transistors and save up to about 8500 um2. The estimate does not assume it.

![Layout of cr_pnp8: 3 x 3 common-centroid pnp array with a dummy ring](cr_pnp8_layout.png)

![Layout of cr_res: one row of interdigitated res_high_po units with dummies and a guard ring](cr_res_layout.png)

The layout pictures are drawn by `make layout-plots` from the GDS that the Magic scripts in
layout/ write.

## Logic

The macro holds no logic: the trim pins are static levels that drive the switches through one
inverter each. There is therefore no logic bench and no digital flow.

## Model

The Python model (cacheref/model.py) solves the core's node equations at one temperature, supply
and trim code. Every number in it comes from a run of one block alone, held at the core's own
levels: the pnp array's emitter curves, the resistors, the trim switches, the mirror's branch
currents against drain voltage and the amplifier's input offset. The model bench
(`signoff sim signoff/cacheref.toml model --corner C`, one corner at a time) trims the
macro, sweeps it from -20 to 85 C and compares it with the model at the macro's code. The model
meets the macro within 0.0009-0.0012 mV at the five corners, picks the same code at each, and
gives its tempco within 0.01 ppm/C (Run T, the model bench's logs; the table is in the README,
section Model). Its noise at 1 kHz lies within 0.02 uV/rtHz of the macro's .noise at every
corner.

The figures below are from the model, not from transistors. They come from `make model-records`
on 9722dcb (doc/model_records.md). The sigma of each mismatch source was taken from 20 fixed-seed
mismatch samples of its block run at each corner (amp_offset and mirror on the schematics, the
resistor ratios and the pnp array's emitter drop on the extracted cr_res and cr_pnp8). The model
then drew 1,000 parts a corner from those sigmas, at 27 C and 1.8 V with the tester's meter, and
trimmed each with the product procedure.

| figure (model, 1,000 parts a corner) | tt | slow_cold | fast_hot | skew_fs_cold | skew_sf_hot |
|---|---|---|---|---|---|
| untrimmed VREF at code 0, mean, V | 0.5629 | 0.5636 | 0.5621 | 0.5634 | 0.5617 |
| untrimmed one sigma, mV | 5.50 | 5.80 | 5.30 | 5.87 | 5.23 |
| untrimmed one sigma, % | 0.98 | 1.03 | 0.94 | 1.04 | 0.93 |
| amplifier offset referred to VREF before trim, one sigma, mV (%) | 4.35 (0.77) | 4.46 (0.79) | 4.32 (0.77) | 4.55 (0.81) | 4.24 (0.75) |
| parts that trim in range | 1000 of 1000 | 1000 of 1000 | 1000 of 1000 | 1000 of 1000 | 1000 of 1000 |
| codes chosen | 6-19 | 5-19 | 7-19 | 5-19 | 7-19 |
| residual after trim at 27 C and 1.8 V, worst, % | +0.275 | +0.280 | +0.273 | +0.285 | +0.275 |
| residual after trim, one sigma, % | 0.146 | 0.144 | 0.146 | 0.143 | 0.144 |

The amplifier's offset is 0.74-0.80 mV one sigma at its input, and the loop's gain from the offset
to VREF is 5.73 at code 0, so the offset alone gives the row above. The split of the untrimmed
spread by source, each source drawn alone on the same 1,000 draws at tt (the other corners are
within a few points, doc/model_records.md):

| source alone (model, tt) | one sigma at VREF, mV | share of the variance |
|---|---|---|
| amplifier offset | 4.35 | 63 % |
| mirror, M2/M1 and M3/M1 together | 3.59 | 43 % |
| R3/R2a | 0.37 | 0.5 % |
| pnp array emitter drop | 0.37 | 0.4 % |
| R2a/R1 | 0.33 | 0.4 % |
| R2b/R2a | 0.28 | 0.3 % |

The sources add linearly in the model. The shares add to 107 % because these 1,000 draws happen
to correlate the offset's part with the mirror's by -0.07. The offset and the mirror make up
nearly all of the spread, and the resistors and the pnp array together make up 1.5-2.5 %.

The untrimmed sigma of the model agrees with the 20 transistor samples of Run S (0.92-0.96 %) to
within the roughly 16 % uncertainty of a sigma from 20 samples. At slow_cold and skew_fs_cold the
model gives 1.03-1.04 % because the block runs there are at -20 C, where the mirror's ratios
spread more (0.59 % against 0.53 % at 27 C), while the parts are trimmed at 27 C. With the block
sigmas taken again at 27 C and 1.8 V the model gives 0.97-0.99 % at every corner. The model's
worst residual (0.273-0.285 %) is a little above Run S's 0.232-0.268 %, and its codes (5-19)
are wider than Run S's (10-17), because 1,000 parts reach further into the tails than 20. The
model's residual is at 1.8 V only, while Run S takes the worst of 1.62, 1.8 and 1.98 V.

## What was not run

- The macro as a whole was not laid out or extracted. cr_mirror, cr_amp, cr_trim, cr_startup
  and cr_filter are schematics with estimated wire loads in every figure here.
- Supply current, PSRR, noise, phase margin and start-up were run on the nominal part at each
  corner, not with mismatch. The start-up rows emulate a +-6 mV amplifier input error instead.
- The trim table was run at tt only, without mismatch.
- Noise below 1 Hz (the 0.1-10 Hz band) and above 1 MHz, and PSRR above 1 MHz, were not run.
- Load steps, supply steps in transient and trim-pin levels between the rails were not run.
- The split of the untrimmed spread by source, the share in range over 1,000 parts and the
  residual after trim come from the model only, at 27 C and 1.8 V, with the block sigmas from 20
  mismatch samples a corner. No transistor run holds 1,000 parts.
