# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## Start-up relaxation oscillation (first cut, tt)

The first cut, with a start-up pull-down of W 0.42 um / L 1 um on the mirror gate, never settled
after a 10 us ramp: VREF swung between 0.45 V and 0.55 V at about 1.4 MHz. Each time VREF fell to
the start-up's trip, the pull-down dragged the mirror gate far down, B overshot to 0.85 V, and the
amplifier drove its stage-1 output to ground. Stage 2 then sank nothing, the currents decayed
through the trip again before the amplifier had slewed back, and the start-up fired once more.
The small-signal loop at the working point was stable (56 degrees at tt), so only a transient from
the ramp showed it.

Fix: a current-limited pull-down, two W 0.42 um / L 20 um devices in series, which sinks well
under a microampere, and a stronger sense device, so that the start-up only nudges the core out of
its dead state.

## Model bins at long L

Devices with L = 30 um gave "incomplete or empty netlist" in ngspice: the kit's nfet_01v8 and
pfet_01v8 bins end at L = 20 um. Longer channels are drawn as stacks of L = 20 um devices.

## Working-state check passed on a missing value

The first benches/working.ctl flagged a bad point with `if ws_bad gt 0`. When a deck forgot to set
ws_r1, ngspice evaluated the condition as false and printed the passing verdict. The check now
asks for the passing condition explicitly, so a missing or NaN value lands in the failing branch,
and tests/test_working_state.py covers it.

## Untrimmed spread of 4 % with the first-cut pair and mirror

The first trim run with mismatch (tt, 20 samples) spread VREF at code 0 from 0.516 V to 0.618 V,
about 4 % sigma, and sample 4 lay outside the trim range. The lvt pair (W 10 um / L 4 um) has a
threshold sigma of 1.7 mV a device in the kit's mismatch model, and the mirror devices (W 4 / L 8)
gave a 1.4 % sigma on the M1/M2 ratio; both enter VREF through the loop's gain of about 5.8.

Fix: a pair of four W 40 / L 8 devices a side (0.6 mV input sigma) and mirror devices of two
W 10 / L 10 in series (200 um2 each). All 60 samples now trim in range.

## Kit model NaN at W 0.42 um, L 20 um

nfet_01v8 at exactly W 0.42 um / L 20 um returns NaN at ss with zero bias, so every operating
point and transient at slow_cold failed while the start-up pull-down used that size. The device
is now W 0.5 um.

## Start-up pull-down too strong, then ringing near the trip

A two-high L 20 um pull-down pushed the core above its working current at tt, -20 C; the
amplifier then turned its output stage off and the core collapsed on release, because its tail
comes from the same mirror. A three-high pull-down fixed that. An eight-high pull-up still rang
at fast_hot, -20 C, so it became twelve-high, which lowers the sense gain. A capacitor on the
sense node was tried for damping and made start-up slower everywhere (69-123 us), so it was left
out.

## Start-up that handed over too late (ff, -20 C)

After the amplifier grew, start-up at fast_hot and -20 C took 199 us, and two mismatch samples of
the trim bench had not settled after 300 us. The start-up pulled the mirror gate down until VREF
passed its trip, but during the pulse A and B were equal, so the amplifier never raised its
stage-2 gate. On release the current collapsed and the start-up fired again, some forty times.

Fix: the start-up also sinks current from B while it holds. The amplifier then sees INP under
INN and raises its own stage-2 gate, so it carries the current when the start-up lets go.
Start-up now takes 24-70 us on the fast ramps. cr_startup gained the port B for this.

## Supply peak above the loop's bandwidth

Above a few kHz the Miller capacitor holds the mirror gate against VDD, so a supply step reaches
VREF through M3: at ff the supply gain peaked at +9 dB near 100 kHz, and the end of a 1 ms ramp
dipped VREF by 1.3 % at 1.0 ms, which put the start-up figure at 190 us. Fix: cr_filter, 10 pF
on VREF (a pole near 24 kHz with R3). The 1 ms ramps now settle before VDD reaches 1.62 V in the
start-up row. With the emulated +6 mV input error at code 0 the dip still set 191.5 us, until the replica
mirror was made faster (the last entry).

## Replica capacitor on the load mirror cost margin

Cc' from VDD into the diode side of the stage-1 mirror put a doublet near 80 kHz and took the
phase margin from 74 to 50 degrees. The replica now drives its own small mirror (Cc/2 into a
53 nA diode, mirrored 1:2 onto X), which the loop never sees. A 1:1 replica at 50 nA gave only
52 dB of PSRR, hence the 1:2 ratio.

## Early voltage of the long mirror devices

The matched mirror devices at L 20 um had an Early voltage near 45 V, against 300-400 V at
L 8-10 um: the kit's bins above L 12 um model it so. M1-M3 are two L 10 um devices in series.

## Tail device near triode at slow_cold

With the first-cut lvt pair, M4 was close to triode at ss, 1.62 V, -20 C. The wider pair has a
VSG of 0.55 V there, which leaves M4 0.32 V.

## Trim switches

The first-cut W 20 um switches were 55 Ohm at ss, 1.62 V, 85 C, over the 40 Ohm that the trim
error allows. They are W 36 um in four fingers (34 Ohm there).

## Measurement code

- The loop measurement looped forever when its operating point failed; it now stops with an
  error line. Unwrapped phase once gave a margin of 404 degrees; the margin is folded into
  -180..180.
- libngspice reads no SPICE_USERINIT_DIR, so the trim bench's first runs had neither one thread
  nor the kit's compatibility mode. The wrapper runs that file's lines itself and checks
  num_threads. Some failed commands print no "Error" word ("no such command", "too few args"),
  so the wrapper looks for those as well.
- The working-state and start-up checks first printed an error line, which voids a run as a
  broken bench. A core that stays dead is the circuit's failure, and the planted start-up fault
  was not counted as caught. The checks now stop the run before any figure is printed, so the
  row fails for want of a value.

## The plan's sign of the switch resistance

The plan had each closed switch subtract its on-resistance from R3. A closed switch shorts its
segment and leaves its on-resistance in series, so it adds: a code sweep at tt shows each set bit
about 35 uV short of binary. The trim procedure uses the corrected sign.

## Start-up at the slow corner and the high supply

Run outside the corners (`make crossings` and the start-up bench with `--at vdd=1.98`), start-up
at ss, 1.98 V, 85 C with a 1 ms ramp took 202 us, over the 200 us limit. The end of the ramp
dipped VREF by 1.35 % for about 20 us: while VDD ramps, Cc pushes a steady current into X and the
replica mirror pulls it out again, and when the ramp stops the replica's diode (53 nA, a pole
near 35 kHz) lagged behind. Fix: PB, PC1 and PC2 twice as wide, so the replica runs at 79 nA with
its pole near 50 kHz. The dip is gone at every corner, PSRR rose to 56-58 dB, the phase margin fell
to 61-69 degrees and the supply rose by 0.08 uA at tt. The case is now the row
startup_supply_ends, which runs start-up at both supply ends at every corner.

## Relaxation cycle at the fs skew

At the kit's fs corner (slower NMOS, faster PMOS) the macro never settled at 1.62 V and 1.8 V,
from -20 C to 27 C. VREF swung between 0.21 V and 1.02 V with a period of about 31 us, and the
start-up fired once in every period. The cause was the amplifier's levels. X, the stage-1
output, can rise no higher than TAIL, which sits one lvt VSG (0.34 V at fs) above A and B. The
regular-threshold stage-2 device N3 needed 0.66 V on X at fs, -20 C, so the amplifier held the
mirror only while A and B stayed above about 0.37 V. After each start-up kick the loop undershot,
A and B fell below that level, X hit TAIL and N3 let go of the mirror gate, and the currents
decayed until the start-up fired again. The operating point was fine (65 degrees of phase
margin), so only transients saw it.

The first three corners missed it because tt, ss and ff move NMOS and PMOS together, and the
pair's VSG and N3's threshold track. Only fs lowers the first and raises the second. At 1.98 V
and at 85 C the thresholds are lower and the kick smaller, and it settled there.

Fix: N1, N2 and N3 are nfet_01v8_lvt, at the same sizes. N3 now needs about 0.2 V less on X, and
X still sits at Y's level, so no systematic offset is added. The lvt load matches worse (about
0.63 mV of input offset against 0.39 mV), and a load twice as large to win it back cost 2 degrees
of phase margin at fast_hot, so it was left at W 6 / L 20. The supply bench at fs settles at
1.62 V and 1.8 V, -20 C and 27 C, and the case is kept as rows: startup and vref_corners at
skew_fs_cold, and startup_mid_supply (1.8 V at both temperature ends at every corner).

## Supply current over 5 uA with low R at -20 C

The crossings run of the passives against the transistors (doc/crossings.md) measured 5.05 uA at
ss with low R and C, 1.62 V, -20 C, and 5.01 uA at ff (low R), 1.98 V, -20 C. The mirror carries
all but 0.3 uA of the supply, and its branches carry VREF / R3: low R raises every branch by
the resistor spread, and -20 C raises it again. The locked corners pair low R with 85 C only
(fast_hot), so none of them held the case. Fix: M0 (stage 2's diode master) and M4 (the
amplifier tail) of cr_mirror went from W 2.2 to W 1.8, which takes 0.18 uA off at low R,
-20 C, and leaves M0 and M4 equal, so X still sits at Y's level. Measured with `signoff sim` on
crossings/cacheref_crossings.toml (schematic): 4.87 uA at ss, low R and C, -20 C, and 4.84 uA
at fast_hot at -20 C. It cost about 2 degrees of phase margin (59.2 at fast_hot on the
extracted core), 0.08 uV/rtHz of noise at skew_sf_hot (a stretch row, 2.31 against 2.23), and
3 us of the start-up with a 6 mV input error at skew_sf_hot, 1 ms ramp (196 us against 193 of
the 200 us limit: that case is set by the ramp itself, since VREF is more than 1 % off
while VDD still ramps and enters the band 14 us after the ramp ends). Start-up at skew_fs_cold
became faster (52 us against 64 us at worst). The cases stay in the crossings record.

## Output noise over the stretch bar at skew_sf_hot

The stretch row noise_1k gives 2.31 uV/rtHz at skew_sf_hot against 2 uV/rtHz. The largest share
is the pnp's 1/f base current (cr_pnp8 1.75 uV/rtHz, Q1 alone 1.44): the sf corner's n-well
parameter (sw_nw_rs_mult 0.42) lowers the pnp's BF from 18.7 to 8.2, so Q1 draws 51 nA of base
current. The pnp array,
the resistors and the mirror alone give 1.86 uV/rtHz there, which leaves the amplifier 0.75
against its 1.38. Three changes were run (doc/noise_attempts.md): the replica mirror at twice
the area (2.28, start-up at 199.3 of 200 us), the pair's tail raised at the same supply (2.18,
phase margin down to 40-44 degrees and VREF swinging), and the pair at twice the current with
Cc and its replica doubled (2.14, start-up over 200 us and VREF swinging at ss with low R and C,
-20 C). None met the bar without breaking a locked row, so the circuit was kept as it was; the
row stays missed, a stretch row that gates nothing.

## Model: switch conductance read as a resistance

The first model run at tt put VREF 36.4 mV under the macro at every temperature, while V_A, V_B,
V_EB, the mirror gate and TAIL agreed to 10 uV, and VREF(31) came out equal to VREF(0). The
cr_trim reader returns each switch's conductance, but R3(k) still combined it with its segment
as if it were a resistance, so every position added almost nothing. R3(k) now takes each
position as the segment in parallel with the switch's conductance, and a known-answer test with
20 Ohm switches covers it. The model then met the macro within 1 uV at tt.

## Model noise without the pnp's flicker noise

With shot noise (2qI) at each emitter, the model gave 1.36 uV/rtHz at tt where the macro's
.noise gave 1.80. The macro's breakdown showed the pnp at about 45 % of the total, almost all
of it the kit's 1/f noise of the W3p40 device (Q1 alone 0.98 uV at VREF), where 2qI gives under
0.2 uV. The emitter current densities now come from a .noise run of cr_pnp8 alone with its
emitters held at the core's levels, and the model meets the macro's figure within a few percent.

## Offset bench with stage 2, M4 and the tail in an open loop

The first cr_amp offset deck let stage 2 drive the mirror gate with M4 feeding the tail from the
same gate, and swept the input until M1 carried the core's current. Nominal it worked, but one
mismatch sample of three hopped between a dead and a fully-on state from one 2 uV step to the
next (56 crossings): without the core's main loop, stage 2, M4 and the tail form a positive
loop. A servo that held the gate through a behavioural source failed to converge on mismatch
samples and hung one run. The deck now holds the gate with a source at the level where M1
carries the core's current, and takes the offset where stage 2 sinks exactly M0's current, as
the model bench does at each corner's own levels.

## VREF dipped 12 % on a 100 mV supply step

A supply that steps 100 mV with 1 us edges (benches/supply_step.sp, trim code 16, 2 pF) dipped
VREF by 12.3 % at tt and by 11.9-14.3 % at the other corners; the rise back overshot by about
9 %. On the falling edge at tt the mirror gate G fell only 58 mV of the 100, so VSG of M1-M3
dropped 42 mV and I3 went from 0.95 to 0.58 uA. VREF fell from 0.611 V to 0.540 V within 6 us
and came back some 50 us later. Cause: the Miller capacitor (8.2 pF) tied G to X, a
ground-referred node. To move G with VDD in 1 us it needed about 0.5-0.8 uA, more than M0's
0.48 uA, and it dragged X, and with it stage 2, along with G. The replica capacitor cancelled
Cc's current into X, not G's lag. The same coupling dipped VREF by 1 % after the end of a 1 ms
ramp, which set the start-up rows' worst figures (197.6 us of 200).

Fix: Cc's far plate moved from X to S, the source of a common-gate lvt PMOS (PK) whose drain
feeds X and whose gate K sits on a PMOS diode from VDD. PC1 and PC2, on G, feed S. S and G
both follow VDD, so Cc carries nothing on a step, and a signal on G against VDD still reaches
X through Cc and PK, so the compensation is still Miller's, through a current buffer. The
replica capacitor and Rz went (there is no right-half-plane zero through a buffer). The buffer
passes Cc's current only below about gm_K/(2 pi Cc), so Cc and the pair's tail were halved
together (4.1 pF, M4 two W1.8/L10 in series), which keeps the UGB and lets PK run at 158 nA.
The step is now 0.39-0.43 % at the five corners (Run U in the README).

## Supply-step levers that lost

Two other ways were tried on the supply-step bench before the buffer was chosen, each on a
copy of the design at 7733698 through `signoff sim`.

- A smaller Cc with the pair's current cut in proportion (Cc 2 x 1.0 pF, tail 0.14 uA, M0 W3.4
  with N3 W54, replica and Rz scaled) left the step at 6.7-7.4 %. G's lag goes as
  Cc dV/dt / (gm0 + gm3 Cc/(Cc + C_X)), and gm3/gm0 stays near 3, so each halving of Cc buys
  less. An eighth of Cc with a fourfold replica reached 4.1 % at 4.59 uA. With the tail at a
  quarter and the replica's bias kept, the replica's path from G into X outweighed the pair
  and the loop turned positive at DC. The noise at 1 kHz rose to 2.74 uV/rtHz at tt.
- Degenerating M1-M3 (14 res_high_po units each, 0.34 V, own n-wells, M0 and M4 W0.63 and
  undegenerated) left 3.65 % at tt and 2.87 % at slow_cold. The resistor can take only the
  overdrive that M1 gives up, since VSG(M0) - Vt(M1) bounds I R + I/gm, so the cut is about
  three times. The mirror's transconductance fell with it (UGB 17-29 kHz), the gate sat
  0.10 V above VSS at slow_cold, where M4 left saturation and PSRR fell to 39.9 dB, and the
  supply reached 5.24 uA at ss with low R and C, -20 C. Halving Cc as well gave 2.48 % at tt.

## Start-up of the buffered compensation

With the buffer, the 1 ms ramps settle before VDD reaches 1.62 V (their end no longer dips
VREF), but the 1 us and 10 us ramps take up to about 170 us at slow_cold (25-65 us before).
The specification's 200 us holds at every corner; the own row startup_margin (100 us) does
not, and stays open in signoff/pending. At power-up K sits at VDD, and ND's 5 nA pulls PK's
gate (W80/L2) down at about 13 mV/us, so the buffer only comes on after about 110 us. Until
then the loop has no working compensation, and the start-up fires several times before the
core catches. A faster K alone makes it worse: the start-up's kick drags G down, Cc drags S
down with it, PK cuts off, and S must climb back about 1 V on PC's current (4.1 pF at 158 nA,
some 26 us). Meanwhile NX1 and NX2 keep sinking PK's current from X, so X falls, N3 lets G
go and the core relaxes. Three attempts, each run through `signoff sim`:

1. A start-up pull on K (PKU, regular W1/L4 from K to VSS on TAIL) and a feed into X while S is
   far down (PXS, hvt W2/L1 from VDD to X, gate on S), commit a807362: the fast ramps settled in
   43-86 us at every corner. But PXS conducts in the working state where the PMOS are fast and
   hot (VDD - S is 0.61 V at fs, 85 C) and its current into X is an input offset that grows
   with temperature: VREF +3.2 mV at fs, 85 C. The trim bench at skew_fs_cold over 20 samples
   gave a trimmed tempco of 85.0 ppm/C (sample 13), over the specification's 80, and 44.7 ppm/C
   on the nominal part (15.5 without PXS).
2. The same with half the buffer current and longer source and sink stacks, which cut the
   amplifier's offset to 0.84 mV (commit 9012b3d): S sits further from VDD, PXS's current at
   fs, 85 C rose to 6.2 mV at VREF, and S's slower climb on 77 nA put start-up at 143 us at
   slow_cold. Without PKU and PXS, that cut did not settle in two runs each at tt and
   slow_cold and took up to 257 us where it did.
3. PXS behind a regular diode from VDD (two thresholds before it conducts), or an NMOS clamp from
   VDD to S on K, or PXS's gate on a source follower of S: VREF no longer moved at fs, 85 C
   (within 25 uV), but the 1 us and 10 us ramps at -20 C, 1.98 V did not settle at any corner
   tried (VREF swinging between 0.3 and 0.8 V in the run examined at tt), and slow_cold took
   112-118 us where they settled.

The figure stands at about 170 us on the design, within the specification's 200, with the 100 us
row open. The buffer needs a feed into X or S during the start-up's kick that is off in the
working state at every corner, which the three attempts did not find.

## Amplifier offset of the buffered compensation

The buffer's source (PC1, PC2) and sink (NX1, NX2 from NR, PB) carry 158 nA each, and their
mismatch current divided by the pair's gm (halved with the tail) is an input offset. The
amplifier's offset rose from 0.76 to 1.72 mV one sigma (20 samples at tt); a 1 mV gate step on
each device group in turn, scaled by the kit's threshold sigma, put 1.04 mV of it in the sink,
0.71 mV in the load N1/N2, 0.48 mV in the source and 0.43 mV in the pair. Half the buffer current
with longer stacks cut it to 0.84 mV, but that cut did not start up (attempt 2 above), and
larger stacks at the full current cost phase margin (38 deg at fast_hot with NR, NX1, NX2 as
three W12/L20 each; 55 deg at tt with four W13/L20 each and PB, PC at twice the width). The
design keeps the 1.72 mV: the trim codes of the 20 samples now spread from 2 to 18 (nominal 13)
at skew_fs_cold and slow_cold, all in range, where they spread from 10 to 17 before.

## Revision B: a small bias for Q3 left most of the curvature

The first sweep of the curvature branch (tt, schematic blocks, a `dc temp` deck over -20..85 C
with the loop closed and R1 refitted for zero slope at each point) took Q3 as two units and its
bias M5 at a quarter to half of M1's current, to save supply. The residual curvature stayed at
10-12 ppm/C against 13.8 for the first-order core. Cause: R4a and R4b carry (VEB1 - VEB3) / R4,
whose PTAT part then made up a large share of Q3's current, so VEB3 carried a curvature of
eta - x with x well above zero, not eta. Two units made it worse (VEB3 lower, more current
through R4). Fix: Q3 one unit like Q1 and M5 a copy of M1, so Q3 runs at about twice Q1's
current density, R4 carries little, and Q3's current is the mirror's, VREF / R3, nearly flat.
With R4 = 20 units the residual is 7.0 ppm/C after the slope fit, where a larger M5 (1.5 times
M1) gives 2-3 ppm/C at a supply the 5 uA limit does not allow.

## Revision B: supply over budget with the first-order resistor values

With R2a and R2b at 51 units, as in revision A, M5's copy of the branch current took the supply
at tt to 4.4-4.5 uA, which the worst crossing (about 1.2 times tt: ss, low R, 1.62 V, -20 C)
would take past 5 uA. Fix: every resistor of the core about 1.18 times longer (R2 60 units,
R1 5.75, R4 20, R3 refitted), so every mirror-derived current, the amplifier's included, falls
by the same factor: 3.87 uA at tt with M5.

## Revision B: trim range with R3 fixed at 27 units

The first trim run of revision B (20 samples at each corner, schematic blocks, R3 fixed at 27
units, LSB 1/6 unit) put the nominal part at code 22, where the plan put it, but the samples
spread from code 18 to above 31 (sigma about 3.9 codes, 2.1 %), centred near code 25, and
sample 13 lay beyond the top of the range at tt and slow_cold (0.86 % and 0.78 % after trim) and
failed at fast_hot. The error gain from an input error to VREF is 9.0 against 6.2 in revision A
(R4 lowers Z_B - Z_A), and the samples' mean lies about three codes above the nominal part.

Fix: R3 fixed at 28 units, one unit (six codes) more, so the nominal part trims to code 16
and the first run's samples would land at codes 12 to 27.

## Revision B: the working-state bar of 0.50 V at code 0

With R3 at 28 units, the start-up row with a +6 mV input error at code 0 printed no figure
at tt: the bench's working-state check read VREF 0.495 V with 44.5 mV across R1 and called it
no working state. Code 0 puts the untrimmed VREF 8.6 % under nominal, and 6 mV at the error
gain of 9 takes 54 mV more. The weak and dead states reach 0.32 V at most (a `dc` run of the
macro without cr_startup from several starting points found only the working state at
-20, 27 and 85 C). Fix: the bar is 0.45 V in benches/working.ctl, benches/startup_measure.ctl
and the trim bench, with the R1 drop of at least 40 mV unchanged; the tests of the check moved
their edges with it.

## Revision B: start-up slowed by the lower currents

With every current of the core 1/1.18 of revision A's, the buffer's gate bias K, pulled down
by ND0-ND2 at about 4 nA, took longer to settle after a ramp: the start-up row read 190.2 us at
slow_cold (-20 C, 1.62 V, 1 us ramp) and the start-up with a +6 mV input error 202.9 us at
code 31, over the 200 us limit (`signoff sim ... startup startup_offset`, schematic blocks).
ND0-ND2 at W 1.5, 2, 3 and 6 (slow_cold, -20 C, 1 us and 10 us ramps) gave 147, 131 (every
corner), 90 and 93 us; at W 3 the start-up with an input error printed no figure at
skew_sf_hot (-20 C, code 0, +6 mV), and at W 6 the 1.8 V and 1.98 V ramps did not settle.
Fix: W 2, about 8 nA in PD. The phase margin fell from 70.4 to 65.2 degrees at fast_hot, and
the nominal tempco moved from 7.6 to 8.2 ppm/C (the amplifier's offset drift), which R4a and
R4b at 21 units, not 20, took back to 6.4 ppm/C.

## Revision B: the trim range of a 1/8-unit step

Not a failed run but an estimate that changed the segments before the first trim run: with
the error gain near 9 (the exploration sweeps) instead of 6.1, revision A's untrimmed sigma of
1.94 % would grow to about 2.8 %, and plus or minus three sigma (about 17 %) would not fit in the
15.5 % that 31 steps of 1/8 unit span over R3; R3 itself grew to about 30 units with the lower
currents, which took a 1/8-unit step down to 0.41 %. Fix: a step of 1/6 unit (segments 1/6,
1/3, 2/3, 4/3 and 8/3 unit as groups of units in parallel and series), 0.54 % of nominal R3 and
a span of 18 %. The trimmed error, which is about half a step plus the supply's share, stays
under the 0.4 % limit (0.312 % worst in Run B).

## Model: R4's current read with the wrong sign

The first reading of R4a and R4b in cacheref/blocks.py took the sign of the current from
copysign, so at tt the model bench stopped with "cr_res r4a: 0.02 V and -3.97e-08 A give no
resistance": with Q3 at twice Q1's current density, C sits above A and B and R4 carries current
out of C. Fix: the sign follows the voltage drop across the resistor, with a test for C above
and below A and B (tests/test_model.py).

## Revision C: the amplifier's offset against its start-up

The aim was an input offset of at most 0.7 mV one sigma with the start-up intact. Each device's
share was taken as its gate's sensitivity (a 1 mV source in series with the gate, through the
amp_offset bench's solve) times its threshold sigma from the kit, A_VT / sqrt(W L) with A_VT of
3.36 mV um (nfet_01v8), 5.46 (nfet_01v8_lvt), 5.86 (pfet_01v8) and 10.89 (pfet_01v8_lvt). On
revision B at tt the shares are pair 0.43 mV, load N1/N2 0.73, PB 0.44, PC1/PC2 0.31, NR 0.87 and
NX1/NX2 0.63, 1.46 mV together (40 samples of the amp_offset deck gave 1.38). In a stack the
device at the drain carries about twice the share of the one at the source. Every run below was
an ngspice deck with signoff's header in a scratch folder (not kept), on schematic blocks.

1. The buffer's PMOS on a gate of their own, GB: a low-pass copy of GAMP through a chain of
   eight W0.5/L20 NMOS with their gates on VDD, six W10/L10 PMOS as a capacitor to VDD, and an
   NMOS from GAMP to GB that the start-up's sense closes while it is engaged. PB, PC1 and PC2
   as six W2.8/L20 in series, NR and NX as eight regular W5.6/L14 in series, N1 and N2 as two
   lvt W12/L20 in series. The shares added to 0.59 mV at tt and 0.60 at skew_fs_cold, 20
   samples gave 0.55 mV, and the phase margin was 66.8-70.8 degrees at the five corners. The
   start-up fell apart: 190-313 us on 14 hard cases (256 us at tt, -20 C, 1.62 V, 1 us ramp).
   R carries some 16 pF of sink gates, so R, and K behind it, reach their levels 35-90 us after
   the kick; until then the buffer is off and VREF overshoots to twice its value. A regular
   NMOS load had been tried first and left 0.55-0.84 mV of systematic offset: its gate-source
   voltage puts Y about 0.1 V above X, and the drain difference moves its current.
2. Start-up aids inside the amplifier, driven by the sense: R pulled up through an NMOS
   follower, K pulled down through a stack, S fed through a follower, and K made faster (PK
   W40/L1, four times the current in PD and ND). 160-400 us, several cases never settling in
   the bench's 400 us: R driven above its level makes NX drain X, N3 lets G go and the core
   relaxes again.
3. A smaller sink (four regular W4/L10 in series, R near 4 pF) with the bypass kept: 0.63 mV of
   shares at tt, and the start-up bench at the five corners gave 108-197 us (197.0 us at
   slow_cold, 85 C, 1 us ramp, against the locked 200); the start-up with an input error was
   not run. Without the start-up's pull on B, or with a capacitor from VDD to the sense node,
   184-402 us.

After this first round the design kept revision B's amplifier and start-up. Whatever takes the sink's offset down must also bring R and
K to their levels within a few microseconds of the kick; the unchanged circuit started in
130 us on the same 14 cases, 113 us without the pull on B.

## Revision C: the offset and the start-up together, second round

The first round (above) showed that the sink's gate capacitance on R delays R and K. The second
round measured the start-up mechanism on waveforms (G, S, K, X, R, SU, A, B, Y, TAIL and VREF
through a 1 us ramp, `signoff sim ... startup` decks rerun with their nodes written out, in a
scratch folder not kept) and the offset by the same gate-sensitivity split, on schematic blocks.
Revision B's start-up at slow_cold (134 us) waits on K: PK's W80/L2 gate (about 1.4 pF) comes
down on the 5-8 nA of ND0-ND2 from 35 to 95 us after the ramp, and PK stays off until then.
The attempts that failed, in order:

4. The buffer's currents at a quarter of revision B's (PB and PC as eight W1/L20 in series),
   an lvt load of two W12/L20 in series and a pair of twice the area: 0.58 mV of shares at tt,
   but the loop oscillated at the cold corners (UGB 310-340 kHz, phase margin -18 degrees at
   slow_cold and skew_fs_cold) and the start-up relaxed for the bench's whole 400 us.
5. N3 made small and PK made small (W4/L1), with the S feed FS and a pull-down on K (KS, gate
   SU): the feed and the pull-down together pass a large current from VDD through S and PK
   into X, N3 drives G to VSS and VREF overshoots to 1.5 V; the core then collapses on release.
   A pull-down on K with the feed failed at every later try as well (118-345 us, or no start).
6. A pull-up on R during the kick (an NMOS follower from VDD, gate SU): the DC solution found a
   second state with VREF at 0.40 V and the kick half on; R driven up makes NX drain X, against
   the start-up. Sensing A instead of VREF found a stuck state at VREF 0.14 V.
7. A pair of twice the area (or 1.25 times) with the lvt load: its gate-to-tail capacitance
   (about 20 pF a side at revision B's size, since the wells sit on TAIL) keeps TAIL under the
   inputs for tens of us after the core jumps, the pair is cut off, X floats up and the core
   overshoots; 112-134 us at skew_fs_cold.
8. A deliberate imbalance (NX 10 % above PC, N2 7 % under N1) so that X falls when the pair is
   cut off: the start-up held, but the loop gain fell from 47 to 25 dB, since PC's and NX's
   paths from GAMP to X no longer cancel.
9. ND as lvt W2/L20 on R (a regular diode now): the start-up held, but ND drew 0.32 uA, which
   breaks the supply budget; ND regular W2/L20 left starts unsettled at slow_cold and
   skew_sf_hot (159-278 us).
10. The buffer at a third of the pair's tail (PB and PC as six W1/L20 in series), with the load
   at W12 or W16: 0.56-0.61 mV of shares, but 102-103 us at slow_cold, 85 C, and with a
   stronger kick some starts at skew_sf_hot never settled.

11. The best of the round, committed as 08a54e8 and taken back out: the buffer at half of
   revision B's current (PB and PC as four W1/L20 in series), a regular NMOS load (W12/L20)
   and sink (2 x W2/L20), so that Y and X sit at a regular threshold and the sink has 0.43 V of
   VDS at fast_hot against 0.08 V of saturation, N3 W12/L5, PK W4/L1, PD W0.42/L4, ND a regular
   W4/L20 (0.14 uA), the S feed FS (lvt W2/L1 from VDD, gate SU), a W10/L10 PMOS capacitor from
   VDD to SU, and no B sink. On the schematic blocks: input offset 0.597-0.644 mV one sigma over
   100 samples a corner (`signoff sim ... amp_offset --samples 100`; shares 0.62-0.66 mV, the
   pair 0.43 of it), phase margin 66-83 degrees, loop gain 43-49 dB, start-up 61-90 us at the
   five corners, and `make crossings` on 08a54e8 gave start-up at most 90.4 us, supply at most
   4.49 uA and PSRR at least 47.6 dB (fs, 1.62 V, 85 C). `make signoff` on 08a54e8 failed:
   at fast_hot 8 of the 100 trim-bench transients of the 20 samples (1.98 V, 27 and 85 C) ended
   in a relaxation cycle, VREF still moving by 0.46-0.60 V after 300 us, so the three trim rows
   had no value there; and the nominal part at tt trimmed to 8.47 ppm/C against tempco_curvature's
   8, since the amplifier's systematic offset now moves by +0.033 mV from -20 to 85 C. N3 at
   W14 brought the tempco to 6.28 ppm/C; the B sink restored cut the relaxing samples at fast_hot
   from 2 to none of 20, but one sample still moved by 12 uV after 300 us and one start-up at
   fast_hot (-20 C, 10 us ramp, 1.98 V) did not settle; without the B sink and N3 at W14, 2 of 20
   samples relaxed. One trimmed sample whose start-up ends in a cycle is a failed part, so the
   design went back to revision B's amplifier and start-up.

What the round leaves for the next: the offset side is solved by current ratio and a regular
load, not by area (the pair's gate-to-tail capacitance and the sink's gate capacitance both slow
the start-up); the start-up side needs the core not to collapse after the kick at fast_hot with
mismatch, which the B sink and the S feed together did not yet give on every sample. The
start-up bench now prints VREF's overshoot once VDD is in range (overshoot_pct); on the
waveforms rerun in this round, after 1 us ramps, VREF overshot by 41-119 %.

## Revision C: the trim step

The first resistor set for the 0.515 % step scaled every resistor by 1.05 (R2 63 units, R1 6,
R4 22) with R3 fixed at 29 3/4 units. On the schematic at tt the step came out at 0.511 %, under
the 0.513 % floor, and the trimmed tempco at 12.4 ppm/C: R2/R1 at 10.5 against revision B's
10.43 adds about 11 uV/K of PTAT to VREF. The step also came out 1 % under the ratio of the
units, since code 0 keeps five switch resistances in R3 and the supply of M3 is not ideal. Fix:
R2a and R2b at 62 1/2 units and R1 at 6 (R2/R1 = 10.42), R4 kept at 21 (22 gave 8.8 ppm/C),
and R3 fixed at 29 1/2 units, which puts the nominal part at code 15 with a step of 0.515 %
and 6.6 ppm/C (`signoff sim ... trim --corner tt --samples 0 --schematic` and the trim_step
bench).
