# cacheref

cacheref is a 0.600 V current-mode bandgap reference (the Banba topology) for SKY130, built as a
hard macro on the 1.8 V devices of sky130A. It draws about 4.2 uA from a 1.62-1.98 V supply,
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
          Miller Cc + Rz from X to G; replica Cc/2 from VDD into a 1:2 mirror onto X
  cr_startup: while VREF is low, pulls G down and B down; lets go above about 0.4 V
```

The mirror forces equal currents into A, B and VREF, and the amplifier holds A = B, so
VREF = (R3/R2) (VEB1 + (R2/R1) VT ln 8). All resistors are units of one res_high_po strip, so VREF
depends on ratios only. The mirror gate is referred to VDD (the amplifier's second stage sinks a
diode-connected master), and the injection of the Miller capacitor into the ground-referred first
stage is cancelled by a replica capacitor from VDD, which holds PSRR above 56 dB up to 1 kHz.

## Results

Every figure below comes from the schematic (leaf cells netlisted from xschem, with estimated wire
loads), run by `signoff run signoff/cacheref.toml` or by `signoff sim` on the same configuration.
No block is drawn yet, so none is from an extracted layout. Trim rows use 20 fixed-seed mismatch
samples at each corner. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, high R and
C) and fast_hot (ff, 1.98 V, 85 C, low R and C).

| row | limit | worst figure | where |
|---|---|---|---|
| supply current | <= 5 uA | 4.22 uA | tt |
| trim code in range | 1 | 1 in all 60 samples | every corner |
| trimmed VREF error at 27 C | <= 0.4 % | 0.264 % | slow_cold, sample 18 |
| trimmed tempco, -20..85 C | <= 80 ppm/C | 39.9 ppm/C | slow_cold, sample 11 |
| PSRR, DC to 1 kHz | >= 40 dB | 56.2 dB | slow_cold |
| start-up, 1 us / 10 us / 1 ms ramps | <= 200 us | 67.3 us | slow_cold, -20 C, 1 us |
| phase margin | >= 55 deg | 61.4 deg (UGB 55 kHz) | fast_hot |
| VREF at typical, trimmed | <= 0.4 % | 0.058 % | tt |
| VREF at every corner, trimmed | <= 0.4 % | 0.196 % | slow_cold |
| model agreement | <= 1 mV | not built | see signoff/pending |
| noise at 1 kHz (stretch) | <= 2 uV/rtHz | 1.91 uV/rtHz | fast_hot |
| trimmed tempco at typical (stretch) | <= 30 ppm/C | 17.0 ppm/C | tt |
| start-up with an input error of +-6 mV, at least 3 sigma (own row) | <= 200 us | 72.2 us | slow_cold, code 31, 85 C, 1 us |
| start-up at both supply ends (own row) | <= 200 us | 67.3 us | slow_cold, 1.62 V, -20 C, 1 us |
| trim switch on-resistance (own row) | <= 40 Ohm | 34.4 Ohm | slow_cold, 85 C |

Before trim, VREF at code 0 spreads by 0.93 % (one sigma of the 20 samples at tt; 0.90-0.95 %
at the other corners) around 0.561 V, and the nominal part trims to code 13. A part stays in range while its untrimmed
VREF lies between 8.5 % below and 7 % above the nominal part's, about 9 and 7.5 sigma.

![Trimmed VREF against temperature at each corner](docs/vref_temp.png)

The curves are the trim bench's temperature sweeps from the `signoff run` above (schematic),
plotted by `make plots`: each nominal part and its 20 mismatch samples, trimmed at 27 C.

The trimmed-error rows take the worst of 1.62, 1.8 and 1.98 V after a single trim at 1.8 V with
the tester's meter on VREF. The supply and temperature crossings that no corner holds are recorded
in docs/crossings.md (`make crossings`).

Open items (the Python model, the drawn pnp and resistor arrays, the datasheet) are listed in
signoff/pending, which CI prints. Design failures met so far are in docs/failures.md, and the
review findings with the runs that cover them are in docs/review.md and doc/design_review.rst.

## Running it

The project needs the machine's ngspice (with libngspice), xschem, the sky130A kit under
$PDK_ROOT, Python 3 and the sign-off command `signoff`. signoff is the project's sign-off: only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list.

On a fresh machine, the main job (the reference at typical: started by a supply ramp, trimmed at
27 C, trimmed VREF printed as vref_trim) is

    make reference

and the tests of the project's own code and measurements are

    make test

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does: it installs what is
missing, runs `make test`, prints the open items and runs `signoff run` on every configuration
in signoff/.

## Layout of the project

| folder | what |
|---|---|
| xschem/ | leaf cells and their symbols; cr_pnp8, cr_res and cr_trim are typed out by scripts/ |
| spice/cacheref.spice | cacheref_core (loop open between GAMP and GMIR) and the macro cacheref |
| benches/ | ngspice decks and their measurement includes |
| cacheref/ | the trim procedure (trim.py, `python3 -m cacheref.trim FILE.csv`) and the trim bench |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | pytest tests; their inputs in tests/cases/, planted faults in tests/faults/ |

## Trim

The code k = TRIM4..TRIM0 adds k steps of 1/8 unit (0.5 % of nominal R3) to R3, so VREF rises with
k; k = 0 is 8 % under nominal and k = 31 is 7.5 % over. Production trim measures VREF at 27 C and
1.8 V at codes 0 and 31 with a meter of at least 5 GOhm and at most 0.1 nA leakage, predicts the
code from the step with the switches' on-resistance, measures the codes either side, and keeps the
closest. A closed switch leaves its on-resistance in R3, so each set bit is about 35 uV short of
binary at tt.
