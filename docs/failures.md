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
