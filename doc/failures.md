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

## VREF dips 12 % on a 100 mV supply step (Miller capacitor on a ground-referred node)

A 100 mV supply step with 1 us edges (benches/supply_step.sp) dipped VREF by 12.3 % at tt and
14.3 % at slow_cold. On the falling edge the mirror gate G fell 58 mV of the 100, so VSG of
M1-M3 dropped 42 mV and I3 went from 0.95 to 0.58 uA. The cause: Cc (8.2 pF) tied G to X, a
ground-referred node, and during a 1 us edge it needed 0.5-0.8 uA, more than M0's 0.48 uA; the
replica cancelled Cc's current into X, not G's lag. Fix (lever branch lever-ahuja, a first
cut): indirect compensation through a current buffer. Cc (now one 4.1 pF unit) runs from G to
S, the source of a common-gate lvt PMOS PK (W80/L2) whose drain feeds X and whose gate K sits
on a PMOS diode from VDD (PD). PC1, PC2 feed S from VDD on G's voltage, so S and G both move
with VDD and Cc carries nothing on a step. The replica capacitor went; its mirror (PB, NR,
NX1, NX2, now lvt so that R sits at X's level) takes PK's 158 nA back out of X. Rz went (no
right-half-plane zero through a buffer; with it the gain margin fell to 8 dB). M4 became two
W1.8/L10 in series, half the tail with half of Cc, and N3 went to W24 to keep X at Y's level.
Measured (signoff sim, schematic blocks): step 0.39-0.43 % at the five corners, phase margin
70.8-78.2 deg, PSRR 52.5-56.3 dB, supply 3.83 uA at tt and 4.58 uA at ss, low R and C, -20 C.
Open: the fast-ramp start-up got slower (104-171 us against 25-65), because K starts near VDD
and PD's 5 nA pulls it down at about 13 mV/us; faster K variants fell into a relaxation
cycle after the start-up's kick (the class-A buffer cuts off when G falls fast). The amplifier's
offset grew from 0.76 to 1.72 mV (one sigma, 20 samples at tt) and the output noise at 1 kHz
from 1.80 to 2.25 uV/rtHz at tt: half the pair's gm against the same sink and source currents.

## Fast-ramp start-up at 104-171 us after the indirect compensation

With Cc on S, the 1 us and 10 us ramps settled in 104-171 us (limit 200; goal 100), the 1 ms
ramps at once. Two causes, seen at tt, -20 C, 1.8 V, 10 us. K starts at VDD and only ND's
5 nA pulls PK's gate down (110 us to its level), so PK is off, and NX1, NX2 sink 158 nA from X
that nothing replaces: X falls, N3 lets GAMP go and the core collapses after each start-up
kick (four kicks). And the kick itself: Cc holds S - GAMP near its dead-state value (about
-0.1 V against +0.8 V working), so when the start-up drags GAMP down, S falls with it, PK cuts
off again, and the core overshoots and sags into the weak state where A = B (the relaxation
that the faster K variants fell into). Fix, a first cut in cr_amp: PKU (regular W1/L4, K to
VSS on TAIL) pulls K down while the core is dead, and PXS (hvt W2/L1, VDD to X on S) feeds X
in PK's place while S is far under its level. Start-up 42.7-86.0 us on the fast ramps at the
five corners, the 1 ms ramps unchanged at 0; step, margin, PSRR and supply as before.
Open: PXS leaks into X in the working state where the PMOS are fast and hot (VDD - S reaches
0.61 V at fs, 85 C): VREF +3.2 mV at fs, 85 C, +1.2 mV at ff, 85 C, +0.15 mV at tt, 85 C.
Tried and dropped: PXS regular (+8 mV at fs, 85 C, with an lvt PKU), weaker PXS (W1/L8,
W1/L20) or one fed through a PC unit (relaxed at tt), PXS from K instead of VDD (no leak, but
118 us at slow_cold, 85 C and stuck in the weak state at tt, -20 C, 1.98 V), an lvt PKU
(pulls K in the working state at fs, 85 C, 1.98 V).

## Amplifier offset 1.72 mV after the current buffer (its source and sink mismatch)

With the buffer of the entry above, the amplifier's input offset (amp_offset, 20 samples at tt)
rose from 0.76 to 1.72 mV one sigma, about 10 mV at VREF through its gain of 6 against a trim
range of -8.6 to +6.7 %. A 1 mV gate step on each device in turn, mismatch off, gave each one's
share (its step's shift times the kit's threshold sigma, which is the kit's only mismatch term):
the sink NR, NX1, NX2 (lvt W4/L20, 79 nA each, weak inversion) 1.04 mV, the load N1/N2 0.71, the
source PB, PC1, PC2 0.48 and the pair 0.43. The sink and source mismatch reaches the input as
a current over the pair's gm, so it scales with their current. Larger stacks at the same current
cost phase margin (NR, NX1, NX2 as three W12/L20 each: 38 deg at fast_hot): R's pole makes the
mirror lag PC's path into X. Fix: half the buffer current (PK at 77 nA), which raised the phase
margin, and spent the margin on area: PB, PC1, PC2 four W1/L20 in series, NR, NX1, NX2 four lvt
W6.5/L20 in series (R stays at 0.450 V, so ND and K keep their bias), N1/N2 W8 with N3 W32.
Offset 0.84 mV one sigma (20 samples), phase margin 69.9-79.8 deg.
