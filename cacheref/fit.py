"""Fit of the curvature correction at tt: the pnp's temperature order and the core's knobs.

    python3 -m cacheref.fit       (signoff runs it as the bench fit; `make fit`)

The blocks run alone at the core's levels from -20 to 85 C (ModelBuild, as the model bench
builds them), at the model's own trim code. Then:

(a) Q1's emitter voltage, read off its curves at a fixed current (I_E1 at 27 C) and at the
    core's own I_E1(T), is fitted by least squares to

        V_EB(T) = V_G0 - (V_G0 - V_EB0) T/T0 - (eta - x) VT ln(T/T0),   T0 = 300.15 K

    for V_G0 and eta - x: eta at the fixed current (x = 0), and x, the order in T of the
    core's current, at I_E1(T). Q3 at the core's I_E3(T) gives its own order x3.
(b) The VT ln T term of V_EB1 / R2 cancels against (V_EB1 - V_EB3) / R4, which carries
    (x1 - x3) VT ln T, when R4 = R2 (x1 - x3) / (eta - x1): R2 / (eta - 1) for a PTAT Q1
    and a flat Q3.
(c) A search in the model over R1 (1/8-unit steps), R4a = R4b (whole units) and M5's ratio to
    M1 (a scale on I5): the nominal trimmed tempco, box method over the eight trim
    temperatures and 27 C with VREF scaled to 0.600 V at 27 C. A resistor of n units is its
    block run's value times n over the circuit's units (scripts/gen_res.py): the block runs
    were held at the circuit's levels, so a candidate's resistors are read at levels a
    little off its own.

Any failure exits non-zero and prints no result.
"""

import copy
import importlib.util
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from cacheref import model, trim
from cacheref.blocks import DECK as BLOCKS_DECK, BlockRuns
from cacheref.model import Curve, ModelError
from cacheref.modelbench import METER, ModelBuild
from cacheref.ngspice import NgspiceError
from cacheref.trimbench import (BenchError, ROOT, SPAN_C, T_TRIM, TEMPS, VDD_TRIM, _env,
                                _netlist, _start, print_figures)

T0 = model.kelvin(T_TRIM)
VT_PER_K = model.K_BOLTZMANN / model.Q_ELECTRON
TARGET = trim.TARGET

R1_STEP = 1 / 8                    # units
R1_SPAN = (-6, 6)                  # steps either side of the circuit's R1
R4_SPAN = (-10, 10)                # whole units either side of the circuit's R4
M5_SCALES = (0.5, 0.75, 1.0, 1.5, 2.0)     # I5 over the circuit's
BEST = 10                          # candidates printed


class FitError(ValueError):
    pass


# ---- (a) the emitter voltage's order in T ---------------------------------------------

@dataclass
class Order:
    vg0: float         # V
    order: float       # eta - x
    veb0: float        # V, at T0
    rms: float         # V, of the fit's residuals


def fit_order(temps, veb, t0=T0):
    """V_G0 and eta - x of V_EB(T) = V_G0 - (V_G0 - V_EB0) T/T0 - (eta - x) VT ln(T/T0).

    temps in C, veb in V; V_EB0 is the point at T0, which must be one of them. Written as
    V_EB - V_EB0 T/T0 = V_G0 (1 - T/T0) - (eta - x) VT ln(T/T0), a straight least-squares fit
    in two unknowns.
    """
    temps, veb = list(temps), list(veb)
    if len(temps) != len(veb) or len(temps) < 3:
        raise FitError(f"order fit: {len(temps)} temperatures and {len(veb)} voltages; three "
                       "or more pairs are needed")
    for v in temps + veb:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise FitError(f"order fit: {v!r} is not a number")
    kelvins = [model.kelvin(t) for t in temps]
    at_t0 = [k for k, t in enumerate(kelvins) if abs(t - t0) < 1e-9]
    if len(at_t0) != 1:
        raise FitError(f"order fit: T0 = {t0 - 273.15:g} C must be one of the temperatures")
    veb0 = veb[at_t0[0]]
    # y = a u + b w with a = V_G0, b = -(eta - x)
    u = [1 - t / t0 for t in kelvins]
    w = [VT_PER_K * t * math.log(t / t0) for t in kelvins]
    y = [v - veb0 * t / t0 for v, t in zip(veb, kelvins)]
    suu = sum(a * a for a in u)
    sww = sum(b * b for b in w)
    suw = sum(a * b for a, b in zip(u, w))
    suy = sum(a * c for a, c in zip(u, y))
    swy = sum(b * c for b, c in zip(w, y))
    det = suu * sww - suw * suw
    if not abs(det) > 1e-12 * suu * sww:
        raise FitError("order fit: the temperatures do not tell V_G0 from the order")
    vg0 = (suy * sww - swy * suw) / det
    b = (swy * suu - suy * suw) / det
    rms = math.sqrt(sum((c - vg0 * a - b * d) ** 2 for a, d, c in zip(u, w, y)) / len(y))
    return Order(vg0=vg0, order=-b, veb0=veb0, rms=rms)


def r4_rule(r2, eta, x1=1.0, x3=0.0):
    """R4 that cancels the VT ln T term: R2 (x1 - x3) / (eta - x1)."""
    if not eta - x1 > 0:
        raise FitError(f"R4 rule: eta {eta:.3g} is not above Q1's order {x1:.3g}")
    if not x1 - x3 > 0:
        raise FitError(f"R4 rule: Q1's order {x1:.3g} is not above Q3's {x3:.3g}: R4 cannot "
                       "correct")
    return r2 * (x1 - x3) / (eta - x1)


# ---- (c) the search ---------------------------------------------------------------------

def trimmed_ppm(vrefs, at_trim, span=SPAN_C):
    """Box tempco with VREF scaled to TARGET at the trim temperature: the ideal trim."""
    values = list(vrefs)
    for v in values + [at_trim]:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) \
                or not v > 0:
            raise FitError(f"tempco: VREF {v!r} is not a positive number")
    if len(values) < 2:
        raise FitError("tempco: needs two temperatures or more")
    scale = TARGET / at_trim
    return model.box_ppm([v * scale for v in values], ref=TARGET, span=span)


@dataclass(frozen=True)
class Knobs:
    r1: float          # units
    r4: float          # units, R4a and R4b alike
    m5: float          # I5 over the circuit's

    def text(self):
        return f"R1 {self.r1:.3f} units, R4 {self.r4:g} units, M5 {self.m5:.2f} x the circuit's"


def with_knobs(b, knobs, circuit, i5=None):
    """b with R1, R4a, R4b scaled by units over the circuit's, and I5 by knobs.m5."""
    out = copy.copy(b)
    out.r1 = b.r1 * knobs.r1 / circuit.r1
    out.r4a = b.r4a * knobs.r4 / circuit.r4
    out.r4b = b.r4b * knobs.r4 / circuit.r4
    if knobs.m5 != 1:
        out.i5 = i5 or Curve(b.i5.x, [y * knobs.m5 for y in b.i5.y], b.i5.what)
    return out


@dataclass
class Candidate:
    knobs: Knobs
    tc_ppm: float = math.nan
    vref_trim: float = math.nan      # V at 27 C before scaling
    box_mv: float = math.nan         # at 0.600 V
    branches_ua: float = math.nan    # M1 + M2 + M3 + M5 at 27 C, at 0.600 V
    in_range: bool = False           # 0.600 V lies between codes 0 and 31 at 27 C (meter on)
    failed: str = ""

    def line(self, name):
        if self.failed:
            return f"{name}: {self.knobs.text()}: no solution ({self.failed})"
        return (f"{name}: {self.knobs.text()}: {self.tc_ppm:.3f} ppm/C, box {self.box_mv:.4f} mV, "
                f"VREF {self.vref_trim:.5f} V at 27 C before the trim (R3 x "
                f"{TARGET / self.vref_trim:.4f} to reach {TARGET} V), branches "
                f"{self.branches_ua:.3f} uA, "
                + ("trims in range" if self.in_range else "OUT OF the circuit's TRIM RANGE"))


def evaluate(knobs, circuit, sweep, ends, i5s=None):
    """The candidate's trimmed tempco over sweep {temp: Blocks}, its trim range from ends
    (the Blocks at codes 0 and 31, 27 C, meter on)."""
    out = Candidate(knobs)
    try:
        vrefs, cores = {}, {}
        for temp, b in sweep.items():
            core = model.solve(with_knobs(b, knobs, circuit, (i5s or {}).get((temp, knobs.m5))))
            vrefs[temp], cores[temp] = core.vref, core
        at_trim = vrefs[T_TRIM]
        out.tc_ppm = trimmed_ppm(vrefs.values(), at_trim)
        out.vref_trim = at_trim
        out.box_mv = 1e3 * (max(vrefs.values()) - min(vrefs.values())) * TARGET / at_trim
        c = cores[T_TRIM]
        out.branches_ua = 1e6 * c.i_a * (1 + c.m2 + c.m3 + c.m5) * TARGET / at_trim
        low, high = (model.solve(with_knobs(b, knobs, circuit), METER).vref for b in ends)
        out.in_range = low <= TARGET <= high
    except (ModelError, FitError) as e:
        out.failed = str(e)
    return out


def grid(circuit):
    r1s = [circuit.r1 + k * R1_STEP for k in range(R1_SPAN[0], R1_SPAN[1] + 1)]
    r4s = [circuit.r4 + k for k in range(R4_SPAN[0], R4_SPAN[1] + 1) if circuit.r4 + k >= 1]
    return [Knobs(r1, r4, m5) for r1 in r1s for r4 in r4s for m5 in M5_SCALES]


def ranked(candidates):
    good = [c for c in candidates if not c.failed]
    return sorted(good, key=lambda c: (c.tc_ppm, c.knobs.r1, c.knobs.r4, c.knobs.m5))


# ---- the circuit's units ----------------------------------------------------------------

def units(groups):
    """Units of a chain of groups, each a count of units in parallel."""
    if not groups or any(not isinstance(g, int) or g < 1 for g in groups):
        raise FitError(f"resistor groups {groups!r} are not counts of units")
    return sum(1 / g for g in groups)


def circuit_units(path=ROOT / "scripts" / "gen_res.py"):
    """R1, R2a, R2b, R4a, R4b in units, from the script that types out cr_res."""
    try:
        spec = importlib.util.spec_from_file_location("gen_res", path)
        script = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(script)
        table = {row[0]: units(row[3]) for row in script.RESISTORS}
    except (OSError, AttributeError, IndexError, TypeError, SyntaxError) as e:
        raise FitError(f"cannot read the resistors of {path}: {e}") from None
    missing = [n for n in ("R1", "R2a", "R2b", "R4a", "R4b") if n not in table]
    if missing:
        raise FitError(f"{path} has no {', '.join(missing)}")
    if table["R4a"] != table["R4b"] or table["R2a"] != table["R2b"]:
        raise FitError(f"{path}: R2a, R2b or R4a, R4b differ; the search keeps them equal")
    return table


# ---- the bench ----------------------------------------------------------------------------

def run(say):
    """The fit; say(line) takes each line of the report, which main prints only once the
    whole fit has run."""
    header, netlist = _env("SIGNOFF_HEADER"), _env("SIGNOFF_NETLIST")
    workdir = Path(_env("SIGNOFF_DIR"))
    corner = _env("SIGNOFF_CORNER")
    vdd = float(_env("SIGNOFF_VDD"))
    if corner != "tt":
        raise BenchError(f"the fit runs at tt; SIGNOFF_CORNER is {corner}")
    _netlist(netlist)
    table = circuit_units()
    circuit = Knobs(r1=table["R1"], r4=table["R4a"], m5=1.0)
    temps = sorted({*TEMPS, T_TRIM})

    ng = _start(workdir)
    deck = workdir / "blocks.sp"
    deck.write_text(BLOCKS_DECK.format(header=header, netlist=netlist))
    build = ModelBuild(BlockRuns(ng, deck))

    # the model's own trim at 27 C, the tester's supply and meter
    last = {}

    def model_vref(k):
        point = build.point(T_TRIM, VDD_TRIM, k, METER, start=last.get("levels"))
        last["levels"] = point[2]
        return point[1].vref
    try:
        own = trim.trim(model_vref)
    except trim.TrimError as e:
        raise FitError(f"the model's own trim: {e}") from None
    code = own.code
    ends = tuple(build.point(T_TRIM, VDD_TRIM, k, METER)[0] for k in (0, trim.CODES - 1))

    sweep, cores, start = {}, {}, None
    for temp in temps:
        b, core, start = build.point(temp, vdd, code, start=start)
        sweep[temp], cores[temp] = b, core
    b27, c27 = sweep[T_TRIM], cores[T_TRIM]
    say(f"tt, {vdd:g} V, the model's own trim code {code}; blocks at {', '.join(f'{t:g}' for t in temps)} C")
    for temp in temps:
        c = cores[temp]
        say(f"{temp:5.0f} C  VREF {c.vref:.6f} V  V_A {c.v_a:.5f}  V_C {c.v_c:.5f}  "
            f"I_E1 {1e6 * c.i_e1:.4f} uA  I_E3 {1e6 * c.i_e3:.4f} uA  I_A {1e6 * c.i_a:.4f} uA")

    # (a) Q1's and Q3's emitter voltages against T, read off their own curves
    fixed = c27.i_e1
    at_fixed = fit_order(temps, [sweep[t].q1.voltage(fixed) for t in temps])
    at_core = fit_order(temps, [cores[t].v_a for t in temps])
    q3_core = fit_order(temps, [cores[t].v_c for t in temps])
    eta = at_fixed.order
    x1, x3 = eta - at_core.order, eta - q3_core.order
    say(f"(a) Q1 at a fixed {1e6 * fixed:.4f} uA: V_G0 {at_fixed.vg0:.4f} V, eta {eta:.3f} "
        f"(fit rms {1e6 * at_fixed.rms:.1f} uV)")
    say(f"    Q1 at the core's I_E1(T): V_G0 {at_core.vg0:.4f} V, eta - x {at_core.order:.3f}, "
        f"so its current goes as T^{x1:.3f} (rms {1e6 * at_core.rms:.1f} uV)")
    say(f"    Q3 at the core's I_E3(T): V_G0 {q3_core.vg0:.4f} V, eta - x {q3_core.order:.3f}, "
        f"so its current goes as T^{x3:.3f} (rms {1e6 * q3_core.rms:.1f} uV)")

    # (b) the first-order rule beside the circuit
    r2_units = table["R2a"]
    rule = r4_rule(r2_units, eta)
    rule_orders = r4_rule(r2_units, eta, x1, x3)
    say(f"(b) R4 = R2/(eta - 1) = {r2_units:g}/{eta - 1:.3f} = {rule:.2f} units "
        f"({rule * b27.r4a / circuit.r4 / 1e3:.0f} k); with the orders read above, "
        f"R2 (x1 - x3)/(eta - x1) = {rule_orders:.2f} units; the circuit has {circuit.r4:g} units "
        f"({b27.r4a / 1e3:.0f} k)")

    # (c) the search
    say(f"(c) resistors scaled by units from the block runs' values (R x new units / circuit's "
        f"units: R1 {b27.r1 / 1e3:.1f} k for {circuit.r1:g}, R4a {b27.r4a / 1e3:.1f} k for "
        f"{circuit.r4:g} at 27 C); M5 as a scale on I5; VREF scaled to {TARGET} V at 27 C")
    i5s = {(t, s): Curve(b.i5.x, [y * s for y in b.i5.y], b.i5.what)
           for t, b in sweep.items() for s in M5_SCALES if s != 1}
    own_fit = evaluate(circuit, circuit, sweep, ends)
    if own_fit.failed:
        raise FitError(f"the circuit's own values have no solution: {own_fit.failed}")
    say(own_fit.line("circuit"))
    candidates = [evaluate(k, circuit, sweep, ends, i5s) for k in grid(circuit)]
    failed = [c for c in candidates if c.failed]
    best = ranked(candidates)
    if not best:
        raise FitError("no candidate of the search has a solution")
    for c in failed[:3]:
        say(c.line("no solution"))
    if failed:
        say(f"{len(failed)} of {len(candidates)} candidates have no solution in the model")
    for n, c in enumerate(best[:BEST], 1):
        say(c.line(f"candidate {n}"))
    in_range = [c for c in best if c.in_range]
    say(in_range[0].line("best that trims in the circuit's range") if in_range
        else "no candidate trims in the circuit's range")
    as_drawn = [c for c in best if c.knobs.m5 == 1]
    say(as_drawn[0].line("best with M5 as drawn") if as_drawn else "no candidate with M5 as drawn")
    fit = best[0]
    edges = []
    if fit.knobs.r1 in (circuit.r1 + R1_SPAN[0] * R1_STEP, circuit.r1 + R1_SPAN[1] * R1_STEP):
        edges.append("R1")
    if fit.knobs.r4 in (circuit.r4 + R4_SPAN[0], circuit.r4 + R4_SPAN[1]):
        edges.append("R4")
    if fit.knobs.m5 in (M5_SCALES[0], M5_SCALES[-1]):
        edges.append("M5")
    if edges:
        say(f"note: the fit lies at the edge of the search in {', '.join(edges)}")
    say(f"fit: {fit.knobs.text()}: predicted {fit.tc_ppm:.3f} ppm/C against the circuit's "
        f"{own_fit.tc_ppm:.3f} ppm/C")
    return {
        "code": code,
        "eta": eta,
        "vg0": at_fixed.vg0,
        "x_q1": x1,
        "x_q3": x3,
        "r4_rule_units": rule,
        "r4_rule_orders_units": rule_orders,
        "circuit_r4_units": circuit.r4,
        "circuit_tc_ppm": own_fit.tc_ppm,
        "candidates": len(candidates),
        "no_solution": len(failed),
        "fit_r1_units": fit.knobs.r1,
        "fit_r4_units": fit.knobs.r4,
        "fit_m5_scale": fit.knobs.m5,
        "fit_tc_ppm": fit.tc_ppm,
    }


def main():
    start = time.time()
    report = []
    try:
        figures = run(report.append)
    except (BenchError, FitError, ModelError, NgspiceError, OSError) as e:
        print(f"Error: fit: {e}", file=sys.stderr)
        return 1
    for line in report:
        print(line)
    print_figures(figures, "fit", start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
