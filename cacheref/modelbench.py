"""Model bench for signoff: the macro trimmed and swept, the model from its blocks beside it."""

import sys
import time
from pathlib import Path

from cacheref import model, trim, trimbench
from cacheref.blocks import DECK as BLOCKS_DECK, BlockRuns, Levels
from cacheref.model import Blocks, Curve, ModelError
from cacheref.ngspice import NgspiceError
from cacheref.trimbench import (BenchError, CircuitFailure, Sample, T_TRIM, TEMPS, VDD_TRIM,
                                ROOT, _env, _netlist, _start, print_figures)

# The macro's deck is the trim bench's, saving the nodes that the model is compared on
SAVED = ".save v(vref) v(xdut.xcore.b) v(xdut.xcore.eb)"
NODES = {"v_a": "v(xdut.xcore.a)", "v_b": "v(xdut.xcore.b)", "v_eb": "v(xdut.xcore.eb)",
         "v_c": "v(xdut.xcore.c)", "v_g": "v(xdut.g)", "v_tail": "v(xdut.xcore.tail)",
         "vref": "v(vref)"}

# The tester's meter of the trim bench's deck, on VREF while trimming
METER = model.Load(ohms=5e9, amps=0.1e-9)

NOISE_CODE = 16        # benches/noise.sp leaves the pins at code 16
NOISE_DECK = """\
* cacheref model bench: the macro's output noise at 1 kHz, as benches/noise.sp runs it
.include {header}
.include {netlist}
.include {root}/spice/cacheref.spice
.include {root}/benches/trim_pins.inc
.param code={code}
vsup vdd_src 0 dc {{vdd}} ac 0
rsup vdd_src vdd 1
xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 cacheref
cload vref 0 2p
.nodeset v(vref)=0.6 v(xdut.xcore.a)=0.6 v(xdut.xcore.b)=0.6 v(xdut.xcore.eb)=0.55
.end
"""

PASSES = 10            # block runs and solution, until the levels hold
HOLD_V = 0.1e-6        # V, on V_A, V_OS and VREF between passes


# ---- the model at one temperature, supply and code ------------------------------------

class ModelBuild:
    """Runs the blocks at the core's levels and solves the core, until the levels hold."""

    def __init__(self, runs):
        self.runs = runs
        self.built = {}
        self.v_gate = {}

    def point(self, temp, vdd, code, load=model.NO_LOAD, start=None):
        key = (temp, vdd, code, load)
        if key not in self.built:
            self.built[key] = self._build(temp, vdd, code, load, start)
        return self.built[key]

    def _build(self, temp, vdd, code, load, start):
        runs = self.runs
        q1, q2, q3 = runs.pnp(temp)
        levels = start or self._first_levels(temp, vdd, code, q1, q2, q3)
        v_gate = self.v_gate.get((temp, vdd), vdd - 1.2)
        last = None
        for _ in range(PASSES):
            res = runs.resistors(temp, levels)
            switches, _ = runs.switches(temp, vdd, code, levels.i_3, res["segments"])
            (i1, i2, i3, i5), mirror = runs.mirror(temp, vdd, levels.v_a, levels.i_a,
                                                   levels.v_tail, v_gate)
            v_gate = mirror["v_g"]
            vos, v_tail = runs.offset(temp, vdd, levels.v_a, v_gate, mirror["i_m0"],
                                      mirror["i_m4"])
            b = Blocks(temp=temp, vdd=vdd, code=code, q1=q1, q2=q2, q3=q3, r2a=res["r2a"],
                       r2b=res["r2b"], r4a=res["r4a"], r4b=res["r4b"], r1=res["r1"],
                       r3fix=res["r3fix"], segments=res["segments"], switches=switches,
                       i1=i1, i2=i2, i3=i3, i5=i5, vos=vos, extra={**mirror, "v_tail": v_tail})
            core = model.solve(b, load)
            levels = core_levels(b, core, v_tail)
            now = (core.v_a, vos, core.vref)
            if last and all(abs(x - y) < HOLD_V for x, y in zip(now, last)):
                self.v_gate[(temp, vdd)] = v_gate
                return b, core, levels
            last = now
        raise ModelError(f"{temp} C, {vdd} V, code {code}: the levels still move after "
                         f"{PASSES} passes of block runs")

    def _first_levels(self, temp, vdd, code, q1, q2, q3):
        """Levels of the core with a ratio-exact mirror and no offset, for the first runs."""
        guess = Levels(v_a=0.6, v_b=0.6, v_eb=0.55, v_c=0.62, vref=0.6, i_a=0.9e-6,
                       i_3=0.9e-6, v_tail=1.0, nodes=(0.01, 0.02, 0.03, 0.04, 0.05))
        res = self.runs.resistors(temp, guess)
        switches, _ = self.runs.switches(temp, vdd, code, guess.i_3, res["segments"])
        flat = Curve([0.0, vdd], [1.0, 1.0], "ratio-exact mirror")
        b = Blocks(temp=temp, vdd=vdd, code=code, q1=q1, q2=q2, q3=q3, r2a=res["r2a"],
                   r2b=res["r2b"], r4a=res["r4a"], r4b=res["r4b"], r1=res["r1"],
                   r3fix=res["r3fix"], segments=res["segments"], switches=switches,
                   i1=flat, i2=flat, i3=flat, i5=flat, vos=0.0)
        core = model.solve(b)
        return core_levels(b, core, core.v_a + 0.4)


def core_levels(b, core, v_tail):
    """The core's node levels from the solution: the trim chain carries VREF / R3."""
    i_3 = core.vref / core.r3
    nodes, level = [], 0.0
    for bit in range(model.BITS):
        level += i_3 * b.position(bit)
        nodes.append(level)
    return Levels(v_a=core.v_a, v_b=core.v_b, v_eb=core.v_eb, v_c=core.v_c, vref=core.vref,
                  i_a=core.i_a, i_3=i_3, v_tail=v_tail, nodes=tuple(nodes))


# ---- the macro ---------------------------------------------------------------------------

def macro_deck(header, netlist):
    text = trimbench.DECK.format(header=header, netlist=netlist, root=ROOT)
    if SAVED not in text:
        raise BenchError("the trim bench's deck no longer saves the nodes this bench extends")
    return text.replace(SAVED, " ".join([".save"] + sorted(set(NODES.values()))))


def macro_sweep(part, ng, code, vdd, temps):
    """The trimmed macro at each temperature: VREF and the core's nodes at the end of the run."""
    out = {}
    for temp in temps:
        again = (code, vdd, temp, 0) in part.points
        part.vref(code, vdd, temp, 0, again=again)
        out[temp] = {name: ng.vector(vector)[-1] for name, vector in NODES.items()}
    return out


def macro_noise(ng, workdir, header, netlist, temp):
    deck = workdir / "noise.sp"
    deck.write_text(NOISE_DECK.format(header=header, netlist=netlist, root=ROOT, code=NOISE_CODE))
    ng.command(f"source {deck}")
    ng.command(f"option temp={temp}")
    ng.command("op")
    vref, vb, veb = (ng.vector(n)[0] for n in ("v(vref)", "v(xdut.xcore.b)", "v(xdut.xcore.eb)"))
    if vref < trimbench.WS_VREF or vb - veb < trimbench.WS_R1:
        raise CircuitFailure(f"noise point: not the working state: VREF = {vref:.4g} V")
    before = ng.plot()
    ng.command("noise v(vref) vsup lin 1 1k 1k")
    if not ng.plot().startswith("noise") or ng.plot() == before:
        raise BenchError("the macro's noise run made no new plot")
    return ng.vector("onoise_spectrum")[0]


# ---- the bench ---------------------------------------------------------------------------

def run():
    header, netlist = _env("SIGNOFF_HEADER"), _env("SIGNOFF_NETLIST")
    workdir = Path(_env("SIGNOFF_DIR"))
    vdd = float(_env("SIGNOFF_VDD"))
    corner_temp = float(_env("SIGNOFF_TEMP"))
    _netlist(netlist)
    temps = sorted({*TEMPS, T_TRIM})
    if corner_temp not in temps:
        raise BenchError(f"SIGNOFF_TEMP {corner_temp} is not one of the sweep's temperatures")
    corner_temp = temps[temps.index(corner_temp)]
    ng = _start(workdir)

    # the macro: trimmed by the product procedure, then swept at the corner's supply
    deck = workdir / "macro.sp"
    deck.write_text(macro_deck(header, netlist))
    part = Sample(ng, deck)
    result = trim.trim(lambda k: part.vref(k, VDD_TRIM, T_TRIM, 1))
    code = result.code
    macro = macro_sweep(part, ng, code, vdd, temps)
    vn_macro = macro_noise(ng, workdir, header, netlist, corner_temp)

    # the blocks alone, and the model at the macro's code
    deck = workdir / "blocks.sp"
    deck.write_text(BLOCKS_DECK.format(header=header, netlist=netlist))
    runs = BlockRuns(ng, deck)
    build = ModelBuild(runs)
    sweep = {}
    start = None
    for temp in temps:
        sweep[temp] = build.point(temp, vdd, code, start=start)
        start = sweep[temp][2]
    rows = []
    for temp in temps:
        b, core, _ = sweep[temp]
        m = macro[temp]
        rows.append((temp, m, b, core))
        print(f"{temp:5.0f} C  VREF macro {m['vref']:.6f} model {core.vref:.6f} "
              f"({1e3 * (core.vref - m['vref']):+.3f} mV)  V_A {m['v_a']:.5f} {core.v_a:.5f}  "
              f"V_B-V_A {1e3 * (m['v_b'] - m['v_a']):.4f} {1e3 * b.vos:.4f} mV  "
              f"V_EB {m['v_eb']:.5f} {core.v_eb:.5f}  V_C {m['v_c']:.5f} {core.v_c:.5f}  "
              f"V_G {m['v_g']:.4f} {b.extra['v_g']:.4f}  "
              f"TAIL {m['v_tail']:.4f} {b.extra['v_tail']:.4f}  I_A {1e6 * core.i_a:.4f} uA  "
              f"m2 {core.m2:.6f} m3 {core.m3:.6f} m5 {core.m5:.6f}", file=sys.stderr)
    agree = max(abs(core.vref - m["vref"]) for _, m, _, core in rows)

    # the model's own trim at 27 C and the tester's supply, with the meter
    def model_vref(k):
        near = build.built.get((T_TRIM, VDD_TRIM, code, METER))
        return build.point(T_TRIM, VDD_TRIM, k, METER, start=near and near[2])[1].vref
    try:
        own = trim.trim(model_vref)
    except trim.TrimError as e:
        raise ModelError(f"the model's own trim: {e}") from None

    b27, core27, _ = sweep[T_TRIM]
    first = model.first_order(b27, core27)
    gain = model.offset_gain(b27)
    print(f"27 C first order: VREF = (R3/R2)(V_EB1 + (R2/R1) dV_EB + (R2/R4)(V_EB1 - V_EB3)) = "
          f"{first.ctat:.5f} + {first.ptat:.5f} {'-' if first.curv < 0 else '+'} "
          f"{abs(first.curv):.5f} = {first.vref:.5f} V against "
          f"{core27.vref:.5f} V solved; "
          f"offset gain R3/(Z_B - Z_A) = {first.offset_gain:.3f} (Z_A {first.z_a / 1e3:.1f} k, "
          f"Z_B {first.z_b / 1e3:.1f} k), {gain:.3f} from the equations", file=sys.stderr)

    # noise where benches/noise.sp runs: the corner's temperature and supply, code 16
    bn, coren, _ = build.point(corner_temp, vdd, NOISE_CODE, start=sweep[corner_temp][2])
    amp_en = runs.amp_noise(corner_temp, vdd, coren.v_a, bn.extra["v_g"], bn.extra["i_m4"], bn.vos)
    mirror_in = runs.mirror_noise(corner_temp, vdd, bn.extra["v_g"], coren.v_a, bn.extra["v_tail"])
    pnp_in = runs.pnp_noise(corner_temp, coren.v_a, coren.v_eb, coren.v_c)
    print(f"pnp emitter noise (Q1, Q2, Q3) {', '.join(f'{1e15 * e:.1f}' for e in pnp_in)} fA/rtHz, "
          f"shot alone {', '.join(f'{1e15 * model.shot(i):.1f}' for i in (coren.i_e1, coren.i_e2, coren.i_e3))}",
          file=sys.stderr)
    shares = model.noise_shares(bn, coren, amp_en, mirror_in, pnp_in)
    total = sum(shares.values())
    ranked = sorted(shares.items(), key=lambda kv: -kv[1])
    top = ranked[:3]
    print(f"noise at {corner_temp:g} C, code {NOISE_CODE}: amplifier {1e9 * amp_en:.1f} nV/rtHz "
          f"at its input, mirror drains {', '.join(f'{1e15 * i:.1f}' for i in mirror_in)} fA/rtHz; "
          "shares " + ", ".join(f"{name} {100 * value / total:.1f} %" for name, value in ranked),
          file=sys.stderr)

    figures = {
        "agree_mv": 1e3 * agree,
        "code": code,
        "model_code": own.code,
        "model_vref_trim": own.measured_vref,
        "model_vref_27": core27.vref,
        "model_tc_ppm": model.box_ppm(core.vref for _, _, _, core in rows),
        "macro_tc_ppm": model.box_ppm(m["vref"] for _, m, _, _ in rows),
        "veb1_mv": 1e3 * core27.v_a,
        "dveb_mv": 1e3 * core27.dveb,
        "vc_mv": 1e3 * core27.v_c,
        "macro_vc_mv": 1e3 * macro[T_TRIM]["v_c"],
        "m2": core27.m2,
        "m3": core27.m3,
        "m5": core27.m5,
        "vos_mv": 1e3 * b27.vos,
        "offset_gain": gain,
        "vn_1k_uv": 1e6 * total ** 0.5,
        "macro_vn_1k_uv": 1e6 * vn_macro,
    }
    for name, value in top:
        figures[f"noise_{name.lower()}_pct"] = 100 * value / total
    return figures


FIGURES = ("agree_mv",)


def main():
    start = time.time()
    try:
        figures = run()
    except (CircuitFailure, trim.TrimError) as e:
        # the macro did not do its job: the row has no value
        print(f"Circuit failed: model bench: {e}")
        for name in FIGURES:
            print(f"{name} = failed")
        return 0
    except (BenchError, ModelError, NgspiceError, OSError) as e:
        print(f"Error: model bench: {e}", file=sys.stderr)
        return 1
    print_figures(figures, "model bench", start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
