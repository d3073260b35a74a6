"""Trim bench for signoff: one mismatch sample a run, in one ngspice session."""

import math
import os
import sys
import time
from pathlib import Path

from cacheref import trim
from cacheref.ngspice import NgspiceError, session

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("cr_pnp8", "cr_res", "cr_trim", "cr_mirror", "cr_amp", "cr_startup", "cr_filter")
T_TRIM = 27                    # C, production trim
VDD_TRIM = 1.8                 # V, tester supply whatever the corner
VDD_CHECK = (1.62, 1.8, 1.98)  # V, after trim, plus the corner's vdd
TEMPS = (-20, -5, 10, 25, 40, 55, 70, 85)   # C, plus 27 at the corner's vdd
SPAN_C = 105                   # -20 .. 85 C
TSTEP, TSTOP = 0.5e-6, 400e-6  # s; ramp 10 us, start-up well under 200 us; a step of 0.5 us
                               # gives the 0.1 us step's VREF to 0.1 uV at every point, in half the time
SETTLE_FROM = 300e-6           # s; VREF may move at most SETTLE_V after it
SETTLE_V = 10e-6
WS_VREF, WS_R1 = 0.45, 0.040   # working state: VREF, drop across R1 (benches/working.ctl)
REPEAT_V = 1e-6                # first point measured again at the end

DECK = """\
* cacheref trim bench: one sample, the codes set by alterparam
.include {header}
.include {netlist}
.include {root}/spice/cacheref.spice
.option noinit
.param meter=1

* supply through 1 Ohm, ramped from zero; vdd is the tester's or the check's supply,
* set by alterparam over the header's corner value
vsup vdd_src 0 pwl(0 0 10u {{vdd}})
rsup vdd_src vdd 1

xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 cacheref
cload vref 0 2p

* tester's meter on VREF, present only while trimming (meter=1): 5 GOhm and 0.1 nA leakage
rmeter vref 0 {{meter > 0.5 ? 5e9 : 1e18}}
imeter vref 0 {{meter * 0.1n}}

* static trim pins from {{code}}, CMOS levels of the supply through 1 kOhm
.include {root}/benches/trim_pins.inc

.save v(vref) v(xdut.xcore.b) v(xdut.xcore.eb)
.end
"""


FIGURES = ("in_range", "code", "vref_err_pct", "tc_ppm", "pred_err_pct", "vref_trim")


class BenchError(RuntimeError):
    pass


class CircuitFailure(BenchError):
    """The circuit did not do its job (no working state, no settling): the rows fail, the bench ran."""


def box_ppm(values, ref=trim.TARGET, span=SPAN_C):
    """Box-method tempco: (max - min) / (ref * span) * 1e6, ref 0.600 V."""
    values = _finite(values, "tempco")
    if len(values) < 2:
        raise BenchError("tempco: needs two temperatures or more")
    return (max(values) - min(values)) / (ref * span) * 1e6


def worst_err_pct(values, target=trim.TARGET):
    """Worst |VREF - target| / target * 100."""
    values = _finite(values, "error")
    if not values:
        raise BenchError("error: no VREF values")
    return max(abs(v - target) for v in values) / target * 100


def _finite(values, what):
    values = list(values)
    for v in values:
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise BenchError(f"{what}: VREF value {v!r} is not a number")
    return values


def end_state(times, vref, vb, veb, settle_from=SETTLE_FROM):
    """VREF at the end of a transient, checked settled and in the working state."""
    n = len(times)
    if n < 2 or not (len(vref) == len(vb) == len(veb) == n):
        raise BenchError("transient vectors missing or of unequal length")
    _finite(vref + vb + veb, "transient")
    late = [v for t, v in zip(times, vref) if t >= settle_from]
    if len(late) < 2:
        raise BenchError(f"transient ends before {settle_from * 1e6:.0f} us")
    if max(late) - min(late) > SETTLE_V:
        raise CircuitFailure(f"VREF still moves {(max(late) - min(late)) * 1e3:.3g} mV "
                             f"after {settle_from * 1e6:.0f} us")
    v, r1 = vref[-1], vb[-1] - veb[-1]
    if v < WS_VREF or r1 < WS_R1:
        raise CircuitFailure(f"not the working state: VREF = {v:.4g} V, R1 drop = {r1:.4g} V")
    return v


class Sample:
    """One mismatch sample loaded in ngspice; each point a transient from the supply ramp."""

    def __init__(self, ng, deck):
        self.ng = ng
        self.points = {}
        ng.command(f"source {deck}")

    def vref(self, code, vdd, temp, meter, again=False):
        key = (code, vdd, temp, meter)
        if again or key not in self.points:
            ng = self.ng
            ng.command(f"alterparam code={code}")
            ng.command(f"alterparam vdd={vdd}")
            ng.command(f"alterparam meter={meter}")
            ng.command("reset")
            ng.command(f"option temp={temp}")   # after reset, which restores .temp
            ng.tran(TSTEP, TSTOP)
            where = f"code {code}, {vdd} V, {temp} C, meter {'on' if meter else 'off'}"
            try:
                v = end_state(ng.vector("time"), ng.vector("v(vref)"),
                              ng.vector("v(xdut.xcore.b)"), ng.vector("v(xdut.xcore.eb)"))
            except BenchError as e:
                raise type(e)(f"{where}: {e}") from None
            print(f"{where}: VREF {v:.7f} V", file=sys.stderr)
            if again and abs(v - self.points[key]) > REPEAT_V:
                raise BenchError(f"{where}: VREF {v:.7f} V again, {self.points[key]:.7f} V first: "
                                 "the sample changed across reset")
            self.points[key] = v
        return self.points[key]


def _env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: signoff sets it")
    return value


def _netlist(path):
    text = Path(path).read_text().lower()
    missing = [c for c in CELLS if f".subckt {c} " not in text and f".subckt {c}\n" not in text]
    if missing:
        raise BenchError(f"{path} lacks the cells {', '.join(missing)}")


def _start(workdir):
    ng = session(log=open(workdir / "ngspice.log", "w", buffering=1))
    ng.init_file(Path(_env("SPICE_USERINIT_DIR")) / ".spiceinit")
    ng.command("set num_threads=1")
    if ng.variable("num_threads") != "1":
        raise BenchError("ngspice did not take num_threads=1")
    return ng


def run():
    header, netlist = _env("SIGNOFF_HEADER"), _env("SIGNOFF_NETLIST")
    workdir = Path(_env("SIGNOFF_DIR"))
    vdd = float(_env("SIGNOFF_VDD"))
    if float(_env("SIGNOFF_TEMP")) != T_TRIM:
        raise BenchError(f"the trim is at {T_TRIM} C; SIGNOFF_TEMP is {_env('SIGNOFF_TEMP')}")
    _netlist(netlist)
    deck = workdir / "trim.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, root=ROOT))
    part = Sample(_start(workdir), deck)

    result = trim.trim(lambda k: part.vref(k, VDD_TRIM, T_TRIM, 1))
    code = result.code
    checks = [part.vref(code, v, T_TRIM, 0) for v in sorted({*VDD_CHECK, vdd})]
    sweep = [part.vref(code, vdd, t, 0) for t in sorted({*TEMPS, T_TRIM})]
    part.vref(0, VDD_TRIM, T_TRIM, 1, again=True)
    return {
        "in_range": int(result.in_range),
        "code": code,
        "vref_err_pct": worst_err_pct(checks),
        "tc_ppm": box_ppm(sweep),
        "pred_err_pct": result.pred_err_pct - result.meas_err_pct,
        "vref_trim": result.measured_vref,
    }


def print_figures(figures, bench, start):
    """The figures as signoff reads them, one `name = value` a line, and the bench's time."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"{bench}: {time.time() - start:.1f} s", file=sys.stderr)


def main():
    start = time.time()
    try:
        figures = run()
    except (CircuitFailure, trim.TrimError) as e:
        # No figure of this sample has a value, so each of its rows fails.
        print(f"Circuit failed: trim bench: {e}")
        for name in FIGURES:
            print(f"{name} = failed")
        return 0
    except (BenchError, NgspiceError, OSError) as e:
        print(f"Error: trim bench: {e}", file=sys.stderr)
        return 1
    print_figures(figures, "trim bench", start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
