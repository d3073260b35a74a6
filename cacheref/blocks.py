"""Block runs of the model: each block of the core alone, held at the core's levels."""

import math
from dataclasses import dataclass

from cacheref.model import BITS, Curve, Junction, ModelError

# The blocks sit side by side in one deck, each with its own ideal sources, so that one
# libngspice circuit serves every run; a block's sources reach no other block.
DECK = """\
* cacheref model: the core's blocks alone, each held at the core's levels by ideal sources
.include {header}
.include {netlist}

vdd vdd 0 dc 1.8

* cr_pnp8: the three emitters (Q1, the eight Q2, Q3) at one swept level, each through its
* own meter
xpnp pea peb pec 0 cr_pnp8
vpnp pe 0 dc 0.6 ac 0
vpea pe pea dc 0
vpeb pe peb dc 0
vpec pe pec dc 0
hpea hpeao 0 vpea 1e9
hpeb hpebo 0 vpeb 1e9
hpec hpeco 0 vpec 1e9

* cr_res: every node held, C too
xres ra rb rc reb rv rs4 rs3 rs2 rs1 rs0 0 cr_res
vra ra 0 dc 0.6
vrb rb 0 dc 0.6
vrc rc 0 dc 0.62
vreb reb 0 dc 0.55
vrv rv 0 dc 0.6
vrs4 rs4 0 dc 0.05
vrs3 rs3 0 dc 0.04
vrs2 rs2 0 dc 0.03
vrs1 rs1 0 dc 0.02
vrs0 rs0 0 dc 0.01

* cr_trim: the code's pins at CMOS levels, the core's current pushed down the switch chain,
* and each segment of cr_res as an ideal resistor of its measured value across its switch
xtrim tp4 tp3 tp2 tp1 tp0 ts4 ts3 ts2 ts1 ts0 vdd 0 cr_trim
vtp4 tp4 0 dc 0
vtp3 tp3 0 dc 0
vtp2 tp2 0 dc 0
vtp1 tp1 0 dc 0
vtp0 tp0 0 dc 0
itrim 0 ts4 dc 0.9u
rts4 ts4 ts3 53k
rts3 ts3 ts2 27k
rts2 ts2 ts1 13k
rts1 ts1 ts0 6.7k
rts0 ts0 0 3.3k

* cr_mirror: the gate held (vmg carries M0's diode current), the drains of M1, M2, M3 and M5
* at one level through their own meters, TAIL at the amplifier's tail level
xmir vdd mg m1d m2d m3d mt m5d cr_mirror
vmg mg 0 dc 0.5 ac 0
vmd md 0 dc 0.6
vm1 m1d md dc 0
vm2 m2d md dc 0
vm3 m3d md dc 0
vm5 m5d md dc 0
vmt mt 0 dc 1.0
hm1 hm1o 0 vm1 1e9
hm2 hm2o 0 vm2 1e9
hm3 hm3o 0 vm3 1e9
hm5 hm5o 0 vm5 1e9

* cr_amp as the core loads it: INN at V_A, INP an offset above it, TAIL fed with M4's current,
* GAMP held at the mirror gate's level (vag carries stage 2's current)
xamp ap an at ag vdd 0 cr_amp
van an 0 dc 0.6
vaos ap an dc 0 ac 0
iat vdd at dc 0.3u
vag ag 0 dc 0.5
hag hago 0 vag 1e9
.end
"""

PNP_SWEEP = (0.20, 0.95, 0.001)      # V, the three emitters
MIRROR_SWEEP = (0.10, 1.30, 0.005)   # V, the drains of M1, M2, M3, M5
MIRROR_BRANCHES = (1, 2, 3, 5)
R4_MIN_DROP = 1e-3                   # V, A or B to C: less reads R4 from too small a current
BALANCE = 1e-3                       # relative, C's current against R4a's and R4b's
OFFSET_COARSE = (-10e-3, 10e-3, 1e-3)   # V, INP - INN; then 10 uV steps across the crossing
OFFSET_FINE = 10e-6
GATE_TOL = 1e-7                      # relative, M1's current against the core's
FREQ = 1e3                           # Hz, noise


class BlockError(ModelError):
    pass


@dataclass
class Levels:
    """The core's levels at one temperature, supply and code, where the blocks are held."""
    v_a: float
    v_b: float
    v_eb: float
    v_c: float
    vref: float
    i_a: float
    i_3: float
    v_tail: float
    nodes: tuple      # S0..S4 in the core


# ---- reading the block results ---------------------------------------------------------

def _number(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BlockError(f"{what}: {value!r} is not a number")
    return float(value)


RES_NODES = ("a", "b", "c", "eb", "vref", "s4", "s3", "s2", "s1", "s0")


def resistors(levels, amps, c_at_a, c_at_b):
    """R2a, R2b, R4a, R4b, R1, R3fix and the segments (bits 0..4) from cr_res, every node held.

    levels: the held node voltages (a, b, c, eb, vref, s4..s0); amps: the current that each
    source drives into its node; c_at_a and c_at_b: the same with C held at A's level, where
    R4a carries nothing and A takes V_A / R2a, and at B's level, where B less EB takes
    V_B / R2b. Each resistor thus reads at its own levels in the core. C's current at the
    core's levels must balance what R4a and R4b carry.
    """
    v = {k: _number(levels.get(k), f"cr_res level {k}") for k in RES_NODES}
    i = {k: _number(amps.get(k), f"cr_res current {k}") for k in RES_NODES}
    at_a = _number(c_at_a.get("a"), "cr_res current a with C at A")
    at_b = _number(c_at_b.get("b"), "cr_res current b with C at B") \
        + _number(c_at_b.get("eb"), "cr_res current eb with C at B")
    into_r1 = -i["eb"]                # EB meets only R1 in cr_res
    ohms = {"r1": _ohms(v["b"] - v["eb"], into_r1, "r1"),
            "r2a": _ohms(v["a"], at_a, "r2a"),
            "r2b": _ohms(v["b"], at_b, "r2b")}
    i_r4a = i["a"] - v["a"] / ohms["r2a"]
    i_r4b = i["b"] - into_r1 - v["b"] / ohms["r2b"]
    for name, top, current in (("r4a", "a", i_r4a), ("r4b", "b", i_r4b)):
        drop = v[top] - v["c"]
        if not abs(drop) >= R4_MIN_DROP:
            raise BlockError(f"cr_res {name}: {top.upper()} and C held {1e3 * drop:.3g} mV apart, "
                             f"less than {1e3 * R4_MIN_DROP:g} mV")
        ohms[name] = _ohms(abs(drop), current if drop > 0 else -current, name)
    if abs(i["c"] + i_r4a + i_r4b) > BALANCE * (abs(i_r4a) + abs(i_r4b)):
        raise BlockError(f"cr_res: C takes {i['c']:.4g} A, but R4a and R4b bring "
                         f"{i_r4a + i_r4b:.4g} A")
    chain = [("vref", "s4", i["vref"])]
    flow = i["vref"]
    below = ["s4", "s3", "s2", "s1", "s0"]
    for upper, lower in zip(below, below[1:] + ["vss"]):
        flow += i[upper]
        chain.append((upper, lower, flow))
    values = []
    for upper, lower, current in chain:
        drop = v[upper] - (0.0 if lower == "vss" else v[lower])
        values.append(_ohms(drop, current, f"{upper}-{lower}"))
    ohms["r3fix"] = values[0]
    ohms["segments"] = tuple(reversed(values[1:]))     # bits 0..4
    return ohms


def _ohms(drop, current, what):
    if not (drop > 0 and current > 0):
        raise BlockError(f"cr_res {what}: {drop:.4g} V and {current:.4g} A give no resistance")
    return drop / current


def switch_conductances(code, i_3, segments, nodes):
    """Each switch's own conductance (bits 0..4) from the cr_trim chain.

    The current i_3 enters S4 and leaves at VSS; each position is its ideal segment resistor
    in parallel with the switch, so the switch carries i_3 less the resistor's share.
    """
    if len(segments) != BITS or len(nodes) != BITS:
        raise BlockError("cr_trim: five segments and five nodes are needed")
    i_3 = _number(i_3, "cr_trim current")
    volts = [0.0] + [_number(v, "cr_trim node") for v in nodes]     # VSS, S0..S4
    out = []
    for bit in range(BITS):
        drop = volts[bit + 1] - volts[bit]
        if not drop > 0:
            raise BlockError(f"cr_trim: switch {bit} drops {drop:.4g} V")
        switch = (i_3 - drop / segments[bit]) / drop
        closed = not (code >> bit) & 1
        if closed and not switch * segments[bit] > 1:
            raise BlockError(f"cr_trim: closed switch {bit} conducts less than its segment")
        if not closed and switch * segments[bit] < -1e-6:
            raise BlockError(f"cr_trim: open switch {bit} shows a negative conductance")
        out.append(max(switch, 0.0))
    return tuple(out)


def crossing(xs, ys, target, what):
    """x where the measured y(x) meets target, linear between the points; exactly one crossing."""
    xs, ys = list(xs), list(ys)
    if len(xs) < 2 or len(xs) != len(ys):
        raise BlockError(f"{what}: sweep vectors missing or of unequal length")
    for value in xs + ys + [target]:
        _number(value, what)
    d = [y - target for y in ys]
    found = [xs[k] for k in range(len(d)) if d[k] == 0]
    for k in range(len(d) - 1):
        if d[k] != 0 and d[k + 1] != 0 and (d[k] < 0) != (d[k + 1] < 0):
            found.append(xs[k] - d[k] / (d[k + 1] - d[k]) * (xs[k + 1] - xs[k]))
    if len(found) != 1:
        raise BlockError(f"{what}: {len(found)} crossings of {target:.4g} in the sweep, not one")
    return found[0]


# ---- the runs ------------------------------------------------------------------------

def _steps(start, stop, step):
    return f"{start} {stop} {step}"


class BlockRuns:
    """The blocks' deck loaded in the one ngspice session."""

    def __init__(self, ng, deck):
        self.ng = ng
        ng.command(f"source {deck}")
        self._pnp = {}

    def _at(self, temp, vdd):
        self.ng.command(f"option temp={temp}")
        self.ng.command(f"alter vdd dc={vdd!r}")

    def _op(self):
        self.ng.command("op")

    def _value(self, name):
        return self.ng.vector(name)[0]

    def pnp(self, temp):
        """Q1, the eight Q2 and Q3 of cr_pnp8: emitter current against emitter voltage."""
        if temp not in self._pnp:
            self.ng.command(f"option temp={temp}")
            self.ng.command(f"dc vpnp {_steps(*PNP_SWEEP)}")
            volts = self.ng.vector("v(pe)")
            self._pnp[temp] = tuple(
                Junction(volts, self.ng.vector(f"i(vpe{e})"), f"{name} at {temp} C")
                for e, name in (("a", "Q1"), ("b", "Q2"), ("c", "Q3")))
        return self._pnp[temp]

    def resistors(self, temp, levels):
        held = {"a": levels.v_a, "b": levels.v_b, "c": levels.v_c, "eb": levels.v_eb,
                "vref": levels.vref, "s4": levels.nodes[4], "s3": levels.nodes[3],
                "s2": levels.nodes[2], "s1": levels.nodes[1], "s0": levels.nodes[0]}
        sources = {"a": "vra", "b": "vrb", "c": "vrc", "eb": "vreb", "vref": "vrv",
                   "s4": "vrs4", "s3": "vrs3", "s2": "vrs2", "s1": "vrs1", "s0": "vrs0"}
        self.ng.command(f"option temp={temp}")
        for node, source in sources.items():
            self.ng.command(f"alter {source} dc={held[node]!r}")

        def amps(v_c):
            self.ng.command(f"alter vrc dc={v_c!r}")
            self._op()
            # a source's branch current flows into its + node from outside: the negative of
            # what it drives
            return {node: -self._value(f"i({source})") for node, source in sources.items()}

        c_at_a, c_at_b = amps(levels.v_a), amps(levels.v_b)
        return resistors(held, amps(levels.v_c), c_at_a, c_at_b)

    def switches(self, temp, vdd, code, i_3, segments):
        self._at(temp, vdd)
        for bit in range(BITS):
            self.ng.command(f"alter vtp{bit} dc={vdd if (code >> bit) & 1 else 0.0!r}")
            self.ng.command(f"alter rts{bit} = {segments[bit]!r}")
        self.ng.command(f"alter itrim dc={i_3!r}")
        self._op()
        nodes = tuple(self._value(f"v(ts{bit})") for bit in range(BITS))
        return switch_conductances(code, i_3, segments, nodes), nodes

    def mirror(self, temp, vdd, v_a, i_a, v_tail, v_gate):
        """Branch curves of cr_mirror at the gate where M1 carries i_a at drain level v_a."""
        self._at(temp, vdd)
        self.ng.command(f"alter vmd dc={v_a!r}")
        self.ng.command(f"alter vmt dc={v_tail!r}")

        def log_i1(gate):
            self.ng.command(f"alter vmg dc={gate!r}")
            self._op()
            i1 = self._value("i(vm1)")
            if not i1 > 0:
                raise BlockError(f"cr_mirror: M1 carries {i1:.4g} A at gate {gate:.4g} V")
            return math.log(i1) - math.log(i_a)

        # secant on log I1 against the gate voltage
        g0, g1 = v_gate, v_gate + 0.005
        f0, f1 = log_i1(g0), log_i1(g1)
        for _ in range(30):
            if abs(f1) < GATE_TOL:
                break
            if f1 == f0:
                raise BlockError("cr_mirror: M1's current does not move with the gate")
            g0, g1, f0 = g1, g1 - f1 * (g1 - g0) / (f1 - f0), f1
            f1 = log_i1(g1)
        else:
            raise BlockError(f"cr_mirror: no gate level gives M1 {i_a:.4g} A")
        i_m0, i_m4 = self._value("i(vmg)"), self._value("i(vmt)")
        self.ng.command(f"dc vmd {_steps(*MIRROR_SWEEP)}")
        drain = self.ng.vector("v(md)")
        vsd = [vdd - v for v in reversed(drain)]
        curves = tuple(Curve(vsd, list(reversed(self.ng.vector(f"i(vm{k})"))),
                             f"I{k} of cr_mirror at {temp} C") for k in MIRROR_BRANCHES)
        return curves, {"v_g": g1, "i_m0": i_m0, "i_m4": i_m4}

    def offset(self, temp, vdd, v_a, v_g, i_m0, i_m4):
        """cr_amp's V_os: INP - INN at which stage 2 sinks M0's current with GAMP at V_G."""
        self._at(temp, vdd)
        self.ng.command(f"alter van dc={v_a!r}")
        self.ng.command(f"alter vag dc={v_g!r}")
        self.ng.command(f"alter iat dc={i_m4!r}")
        coarse = crossing(*self._offset_sweep(*OFFSET_COARSE)[:2], i_m0, f"cr_amp at {temp} C")
        step = OFFSET_COARSE[2]
        start = step * math.floor(coarse / step)
        vos, sink, tail = self._offset_sweep(start, start + step, OFFSET_FINE)
        offset = crossing(vos, sink, i_m0, f"cr_amp at {temp} C")
        return offset, Curve(vos, tail, "cr_amp TAIL")(offset)

    def _offset_sweep(self, start, stop, step):
        self.ng.command(f"dc vaos {start!r} {stop!r} {step!r}")
        vos = [p - n for p, n in zip(self.ng.vector("v(ap)"), self.ng.vector("v(an)"))]
        sink = [-i for i in self.ng.vector("i(vag)")]
        return vos, sink, self.ng.vector("v(at)")

    def pnp_noise(self, temp, v_a, v_eb, v_c):
        """Emitter current densities of Q1, of the eight Q2 and of Q3 at FREQ (A/rtHz),
        emitters held at V_A, V_EB and V_C."""
        self.ng.command(f"option temp={temp}")
        self.ng.command(f"alter vpnp dc={v_a!r}")
        self.ng.command(f"alter vpeb dc={v_a - v_eb!r}")
        self.ng.command(f"alter vpec dc={v_a - v_c!r}")
        try:
            return tuple(self._noise(f"v({out})", "vpnp", "onoise_spectrum") / 1e9
                         for out in ("hpeao", "hpebo", "hpeco"))
        finally:
            self.ng.command("alter vpeb dc=0")
            self.ng.command("alter vpec dc=0")

    def amp_noise(self, temp, vdd, v_a, v_g, i_m4, vos):
        """cr_amp's input-referred density at FREQ (V/rtHz), at the core's levels."""
        self._at(temp, vdd)
        self.ng.command(f"alter van dc={v_a!r}")
        self.ng.command(f"alter vag dc={v_g!r}")
        self.ng.command(f"alter iat dc={i_m4!r}")
        self.ng.command(f"alter vaos dc={vos!r}")
        return self._noise("v(hago)", "vaos", "inoise_spectrum")

    def mirror_noise(self, temp, vdd, v_g, v_a, v_tail):
        """Drain current densities of M1, M2, M3, M5 at FREQ (A/rtHz) with the gate held."""
        self._at(temp, vdd)
        self.ng.command(f"alter vmg dc={v_g!r}")
        self.ng.command(f"alter vmd dc={v_a!r}")
        self.ng.command(f"alter vmt dc={v_tail!r}")
        return tuple(self._noise(f"v(hm{k}o)", "vmg", "onoise_spectrum") / 1e9
                     for k in MIRROR_BRANCHES)

    def _noise(self, output, source, vector):
        before = self.ng.plot()
        self.ng.command(f"noise {output} {source} lin 1 {FREQ:g} {FREQ:g}")
        plot = self.ng.plot()
        if not plot.startswith("noise") or plot == before:
            raise BlockError(f"noise {output}: no new noise plot")
        value = self.ng.vector(vector)[0]
        if not value > 0:
            raise BlockError(f"noise {output}: density {value!r}")
        return value
