# Output noise at 1 kHz at skew_sf_hot: analysis and three attempts

The stretch row noise_1k asks for at most 2 uV/rtHz of output noise at 1 kHz (`.noise` in
benches/noise.sp). The full run recorded in the README (commit ff94ed8, the same circuit as
96eae84) gives 1.57-1.86 uV/rtHz at four corners and 2.31 uV/rtHz at skew_sf_hot (sf, 1.98 V,
85 C). This record holds the breakdown of that figure,
an analysis of what sets each share, and three changes to the circuit, each run with signoff.

Conclusion: 2 uV/rtHz at skew_sf_hot is out of reach under the other limits of the
specification (supply current, PSRR, phase margin, start-up). The pnp array, the resistors and
the mirror alone give 1.86 uV/rtHz there, which leaves 0.75 uV/rtHz for the amplifier against
its 1.38; the amplifier without its replica mirror (which PSRR needs) still gives 0.91. The best
figure of the three attempts is 2.14 uV/rtHz (attempt 3), which breaks the start-up row and the
working state at ss with low R and C, -20 C; the best figure that kept every row checked met is
2.28 uV/rtHz (attempt 1). The circuit stays as it was at 96eae84.

## How the figures were run

Every figure below comes from `signoff sim` on commit 96eae84, with the change of each attempt
made in the xschem schematics and `make netlist` run; cr_pnp8 and cr_res run extracted from
their layouts (capacitance), cr_mirror, cr_amp, cr_trim, cr_startup and cr_filter from their
schematics, as signoff runs the macro. The commands, one bench at one corner at a time:

| row | command |
|---|---|
| noise_1k | `signoff sim signoff/cacheref.toml noise --corner C` (C = skew_sf_hot, tt) |
| psrr, phase_margin | `signoff sim signoff/cacheref.toml psrr --corner C`, `... loop --corner C`, each of the five corners |
| supply_current | `signoff sim signoff/cacheref.toml supply --corner tt` |
| supply at ss, low R and C, -20 C | `signoff sim crossings/cacheref_crossings.toml supply --corner ss_lowrc_cold` |
| start-up | `signoff sim signoff/cacheref.toml startup --corner skew_sf_hot`; `signoff sim signoff/cacheref.toml startup --corner slow_cold --at vdd=1.98` |

The start-up figures are the worst of each command's runs (the rows startup and
startup_supply_ends both take them); where every run printed a figure, the worst was the 1 ms
ramp at 85 C. The breakdowns and the sizes marked "deck copy" were run differently: ngspice on a
copy of the deck and cells that `signoff sim ... noise` wrote for the corner
(build/signoff/cacheref.sim.noise/spec/noise/C/), with `print all` after the noise analysis,
the sizes edited in the copied cells, and the device shares summed in quadrature by block. Those are
estimates for choosing what to try; none of them stands in for a signoff figure.

The rows at 96eae84, run the same way (they agree with the README's full run):

| row | tt | slow_cold | fast_hot | skew_fs_cold | skew_sf_hot |
|---|---|---|---|---|---|
| noise_1k, uV/rtHz (at most 2, stretch) | 1.804 | | | | 2.314 |
| psrr, dB (at least 40) | 54.67 | 52.68 | 56.05 | 55.53 | 52.45 |
| phase_margin, deg (at least 55) | 62.28 | 66.05 | 59.21 | 63.43 | 61.50 |
| supply_current, uA (at most 5) | 4.086 | | | | |
| start-up, us (at most 200) | | 197.6 (1.98 V) | | | 191.6 |

Supply at ss with low R and C, 1.62 V, -20 C (ss_lowrc_cold, at most 5 uA): 4.869 uA.

## Breakdown

Output noise at 1 kHz by block and by device (deck copy; the sum agrees with the deck's
figure to the last digit printed):

| share, uV/rtHz | skew_sf_hot | tt |
|---|---|---|
| total | 2.314 | 1.804 |
| cr_pnp8 | 1.754 | 1.214 |
| - Q1 (one device) | 1.443 | 0.984 |
| - each of the eight Q2 | 0.352 | 0.252 |
| cr_amp | 1.384 | 1.205 |
| - NR (replica diode) | 0.807 | 0.723 |
| - NX1, NX2 (replica mirror onto X), each | 0.404 | 0.363 |
| - N1, N2 (load mirror), each | 0.556, 0.561 | 0.469, 0.473 |
| - PBa, PBb (replica bias), each | 0.204, 0.186 | 0.172, 0.161 |
| - input pair, each of the eight devices | 0.158 | 0.131 |
| cr_mirror (M2a, M2b 0.28-0.30; M3a, M3b 0.18-0.20) | 0.511 | 0.494 |
| cr_res | 0.322 | 0.290 |

At skew_sf_hot Q1's share is 99 % its 1/f term (1.436 of 1.443). N1's is 92 % thermal in power
(0.534 of 0.556), NR's and NX1's about two-thirds thermal (0.665 and 0.333) and one-third 1/f
(0.457 and 0.229), M2b's 57 % 1/f.

## Analysis

**Transfer to VREF.** An AC current of 1 A into a node of the same deck copy at skew_sf_hot
gives at 1 kHz: 1.54 MOhm from X (the amplifier's stage-1 output), 0.36 MOhm from A and
1.02 MOhm from B. At 1 kHz the loop gain is high, so a current at X is divided by the input
pair's gm, 4.05 uS a side (four devices of 1.01 uS at 56 nA, gm/I 18/V), and multiplied by the
loop's gain from an input error to VREF, R3 / (Z_B - Z_A) = 1.54 MOhm x 4.05 uS = 6.2. A
current at A moves VREF by Z_A R3 / (Z_B - Z_A).

**The pnp.** The kit's pnp_05v5_W3p40L3p40 (as signoff loads it from the combined models,
sky130_fd_pr__pnp_05v5_W0p68L0p68par5x_model) has KF = 4.94e-11 and AF = 1.30: a 1/f current
KF IB^AF / f between base and emitter. At skew_sf_hot Q1 carries IC 465 nA and IB 51.4 nA (beta
9); at tt, 27 C, IB is 30.2 nA (beta 14). So at 1 kHz Q1's 1/f current is
sqrt(4.94e-11 x (51.4 nA)^1.3 / 1 kHz) = 4.07 pA/rtHz, and 4.07 pA x 0.36 MOhm = 1.46 uV/rtHz,
the simulated 1.44.

The process skew, not the temperature, makes sf the worst: the kit's model sets the pnp's BF to
16.6 x 1.129 x sw_nw_rs_mult^0.95, and the sf corner file sets sw_nw_rs_mult (the n-well, which
is the pnp's base) to 0.42 against 1.0 at tt and 1.9 at fs, so BF falls from 18.7 to 8.2. The
crossings run gives the same 2.31-2.32 uV/rtHz at sf at 85 C and at -20 C (doc/crossings.md). A
breakdown at sf, 1.98 V, -20 C (deck copy of `signoff sim crossings/cacheref_crossings.toml
noise --corner sf_1v98_cold`, 2.319 uV/rtHz) shows Q1 at IC 318 nA and IB 67.3 nA (beta 4.7):
cr_pnp8 1.971 uV/rtHz (Q1 1.619), cr_amp 1.092, cr_mirror 0.480, cr_res 0.263. Cold, the pnp's
share is larger still and the amplifier's smaller; the floor argument below holds there too.

Neither the amplifier nor the mirror sets this share: it is the base current of a drawn block
(cr_pnp8) into the impedances of another (cr_res). Raising every core current by a factor a
with every resistor divided by a raises the 1/f current by a^0.65 and lowers the transfer by
1/a, so the share falls only as a^-0.35. The high-R crossings show the same direction in
reverse (2.02 and 2.09 uV/rtHz at ff with high R and C). To bring cr_pnp8 from 1.75 to the
1.31 uV/rtHz that would leave room for today's amplifier, a = (1.75 / 1.31)^(1/0.35) = 2.3: the
three mirror branches alone would carry about 6.3 uA against the 5 uA limit, and cr_res would be
redrawn. The array's 1:8 split is not a lever either: at AF = 1.3 the model's 1/f depends on how
many devices share a current, and Q1 as two devices would lower its share by only 2^-0.15 (10 %).

**The amplifier.** Every current noise at X is divided by the pair's gm. The pair is in weak
inversion (gm/I 18/V), so its gm follows the tail current, which M4 takes from the same mirror as
the core; stage 2 (N3) draws an equal current from M0 so that X sits at Y's level.

- Replica mirror (NR, NX1, NX2, PB, PC1, PC2: 1.05 uV/rtHz together). Its thermal current is
  4kT gamma gm for each device, and NR's gm is set by the replica's pole: gm_NR = 2 pi f_p C_R,
  with C_R = CCR (4.1 pF) plus gates, and f_p near 50 kHz because the start-up rows need it (a
  slower replica set 202 us at ss, 1.98 V, 85 C: doc/failures.md). For a 1:k mirror fed by Cc/k,
  the thermal current at X is 4kT gamma 2 pi f_p Cc (k + 1): fixed by Cc, by the pole and by k.
  Only its 1/f third falls with area, and only the pair's gm divides the rest.
- Load mirror (N1, N2: 0.79 uV/rtHz together). N1 and N2 run at gm/I 16/V (223 nA, W 6 / L 20),
  so their thermal current follows gm. A smaller W/L lowers gm at the same current, but the 1/f
  term grows as the area falls: at W 1 / L 20 (deck copy) N1's thermal share fell from 0.534 to
  0.404 uV/rtHz and its 1/f rose from 0.154 to 0.383, the same total. L is at the kit's 20 um bin
  end; a stack would raise VGS of N1-N3 and with it X, which brought the fs relaxation cycle
  (doc/failures.md).
- The pair's gm: the only lever on both. The supply leaves 0.13 uA at ss, low R and C, -20 C
  (4.87 uA), and a faster pair raises the loop's unity-gain frequency, so the loop then needs a
  larger Cc and with it a larger replica.

**The floor at skew_sf_hot.** cr_pnp8, cr_res and cr_mirror together give
sqrt(1.754^2 + 0.322^2 + 0.511^2) = 1.855 uV/rtHz, so the amplifier may give at most
sqrt(2^2 - 1.855^2) = 0.75 uV/rtHz, against 1.38. With the replica's outputs (NX1, NX2, PC1,
PC2) taken off X (deck copy), the amplifier gives 0.91 and the total 2.07 uV/rtHz; PSRR is
23 dB without the replica. Without the replica and with a noiseless mirror the total would be
2.00 uV/rtHz. At sf, 1.98 V, -20 C (a crossing, not a locked corner) cr_pnp8, cr_res and
cr_mirror alone give sqrt(1.971^2 + 0.263^2 + 0.480^2) = 2.05 uV/rtHz: there no change to the
amplifier could meet the bar.

**An output filter.** VREF's source impedance is about R3, 0.66 MOhm, and all but R3's own noise
reaches VREF as a current. Bringing 2.31 to 2.0 uV/rtHz by a pole on VREF needs the pole at
1.7 kHz, about 140 pF (near 0.07 mm2 of MIM, above the macro's whole area budget of 0.04 mm2)
and a time constant of 92 us, so VREF would need about 420 us to settle to 1 %: the start-up
rows allow 200 us.

**Sizes tried on deck copies at skew_sf_hot** (to choose the attempts; not signoff figures):

| change | noise, uV/rtHz |
|---|---|
| none | 2.314 |
| NR, NX1, NX2 at W 8 | 2.284 |
| PB, PC1, PC2 at W 0.5 (replica at about half its current) | 2.204 |
| replica 1:1 (CCR doubled, NX2 and PC2 off X, PB and PC1 at W 2, NR and NX1 at W 8) | 2.195 |
| replica outputs taken off X (no replica) | 2.068 |
| M4 at W 2.6 (tail 1.44 times) | 2.175 |
| M4 at W 2.6, M0 at W 1.0, N3 at W 4.6 (same supply) | 2.183 |
| M4 at W 3.6, N3 at W 6 (tail twice) | 2.092 |
| M4 at W 3.6, N3 at W 6, NR, NX1, NX2 at W 8 | 2.080 |
| N1, N2 at W 2, N3 at W 4 | 2.316 |
| N1, N2 at W 1, N3 at W 2 | 2.324 |

## Attempt 1: the replica mirror at twice the area

Change (cr_amp): NR, NX1 and NX2 from W 4 / L 20 to W 8 / L 20, at the same current (79 nA at
tt), to halve the 1/f part of the replica's noise.

| row | tt | slow_cold | fast_hot | skew_fs_cold | skew_sf_hot |
|---|---|---|---|---|---|
| noise_1k, uV/rtHz | 1.772 | | | | **2.284, missed** |
| psrr, dB | 54.15 | 52.48 | 55.62 | 55.28 | 51.91 |
| phase_margin, deg | 61.44 | 65.39 | 58.28 | 62.78 | 60.66 |
| supply_current, uA | 4.084 | | | | |
| start-up, us | | 199.3 (1.98 V) | | | 194.7 |

Supply at ss with low R and C, 1.62 V, -20 C (ss_lowrc_cold, at most 5 uA): 4.867 uA.

Every row checked is met, but the noise falls by 0.03 uV/rtHz only, and start-up at slow_cold,
1.98 V, 85 C on the 1 ms ramp moves from 197.6 to 199.3 us of its 200 us limit. The larger
gates load R, which slows the replica's pole; that is the likely cause (the pole was not
measured), the same dip that the last start-up fix in doc/failures.md removed.

## Attempt 2: more current in the input pair at the same supply

Change (cr_mirror, cr_amp): M4 (tail) from W 1.8 to W 2.6 and M0 (stage 2's diode master) from
W 1.8 to W 1.0, both L 10, so the tail rises by about 1.44 times and stage 2 gives up the same
current; N3 from W 12 to W 4.6 (12 x 1.0 / 2.6), so that X stays at Y's level.

| row | tt | slow_cold | fast_hot | skew_fs_cold | skew_sf_hot |
|---|---|---|---|---|---|
| noise_1k, uV/rtHz | 1.687 | | | | **2.183, missed** |
| psrr, dB | 55.24 | 53.79 | 56.54 | 56.42 | 53.25 |
| phase_margin, deg | **41.53** | **43.99** | **39.70** | **42.41** | **41.84** |
| supply_current, uA | **no figure**: VREF swung by 0.97 V over the averaging window | | | | |
| start-up, us | | **3 of 6 runs no figure** (1.98 V) | | | **2 of 6 runs no figure** |

Supply at ss with low R and C, 1.62 V, -20 C (ss_lowrc_cold, at most 5 uA): no figure (VREF
swung by 1.23 V over the averaging window).

What it broke: the phase margin fell by about 20 degrees at every corner. The likely causes,
not separated by a run: the faster pair raises the unity-gain frequency, and stage 2 at a little
over half its current has a little over half its gm, which pulls the pole at the mirror gate
down. The supply bench found VREF swinging, by
0.97 V at tt and 1.23 V at ss with low R and C, -20 C, and printed no figure. Start-up printed no
figure for the 1 us and 10 us ramps at -20 C at both corners and for the 1 ms ramp at 85 C at
slow_cold, 1.98 V; the worst figure it did print was 193.1 us (skew_sf_hot, 85 C, 1 ms ramp).
With its loop unstable this attempt was not taken further.

## Attempt 3: the input pair at twice the current, the loop compensation scaled with it

Change (cr_mirror, cr_amp): M4 from W 1.8 to W 3.6 (tail about twice), M0 unchanged, N3 from
W 12 to W 6 so that X stays at Y's level; Cc from two to four MIM units (CC3, CC4, 16.4 pF) to
hold the unity-gain frequency; CCR from one to two units (CCR2) to keep it Cc / 2; PBa, PBb,
PC1a, PC1b, PC2a, PC2b from W 1 to W 2 and NR, NX1, NX2 from W 4 to W 8, so that the replica
carries twice the current at the same density and keeps its pole with the doubled CCR. This is
the change that the analysis favours most, without regard to the supply: it costs 0.45 uA at
tt (4.533 against 4.086 uA, below) and three MIM units (6100 um2).

| row | tt | slow_cold | fast_hot | skew_fs_cold | skew_sf_hot |
|---|---|---|---|---|---|
| noise_1k, uV/rtHz | 1.649 | | | | **2.141, missed** |
| psrr, dB | 50.87 | 49.97 | 51.89 | 52.54 | 48.44 |
| phase_margin, deg | 61.33 | 66.93 | 57.08 | 64.76 | 58.91 |
| supply_current, uA | 4.533 | | | | |
| start-up, us | | **206.4** (1.98 V) | | | **200.7** |

Supply at ss with low R and C, 1.62 V, -20 C (ss_lowrc_cold, at most 5 uA): no figure (VREF
swung by 1.09 V over the averaging window).

What it broke: start-up on the 1 ms ramp at 85 C went over 200 us at both corners, and at ss with
low R and C, -20 C the supply bench found VREF swinging by 1.09 V and printed no figure (the
cause was not looked into). The loop held (57.1 degrees at fast_hot) and PSRR fell by about
4 dB. The noise at skew_sf_hot is still 0.14 uV/rtHz over the bar: the pnp array's share
(1.76 uV/rtHz) does not move.

## Conclusion

| | noise at skew_sf_hot | noise at tt | rows broken |
|---|---|---|---|
| 96eae84 | 2.314 | 1.804 | none |
| attempt 1 | 2.284 | 1.772 | none (start-up at 199.3 of 200 us) |
| attempt 2 | 2.183 | 1.687 | phase margin at every corner; VREF swings at tt and ss, low R and C, -20 C; start-up runs without a figure at both corners |
| attempt 3 | 2.141 | 1.649 | start-up at skew_sf_hot and slow_cold (1.98 V); VREF swings at ss, low R and C, -20 C |

The noise at skew_sf_hot is set first by the pnp's 1/f base current at 85 C (1.75 of
2.31 uV/rtHz), which neither the amplifier nor the mirror changes; halving it would take a core
at more than twice the current, over the 5 uA limit, with a new resistor array. The amplifier's
share can only be divided by the pair's gm, and the supply (0.13 uA left at ss, low R and C,
-20 C), the loop (attempt 2) and start-up (attempts 1 and 3) leave no room for it. Even with
the replica removed, which PSRR forbids, the total stays at 2.07 uV/rtHz. The row is therefore
left missed at skew_sf_hot, at 2.31 uV/rtHz, and the circuit is the design of 96eae84. The
figures here are on schematic blocks with cr_pnp8 and cr_res extracted; no full `signoff run`
was made for this record.
