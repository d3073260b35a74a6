"""Model of the cacheref core (revision B): its node equations at one temperature and supply.

Every number comes from a run of one block alone at the core's levels (cacheref/blocks.py):
the emitter currents against emitter voltage from cr_pnp8 (Q1, the eight Q2, Q3), the
resistors from cr_res, the switches from cr_trim, the branch currents against drain voltage
from cr_mirror (M1, M2, M3, M5) and the input offset from cr_amp. The core then obeys

    node A     I_A  = V_A / R2a + (V_A - V_C) / R4a + I_E1(V_A)
    amplifier  V_B  = V_A + V_os
    node B     m2 I_A = V_B / R2b + (V_B - V_C) / R4b + I_R1
    node EB    I_R1 = (V_B - V_EB) / R1 = I_E2(V_EB)
    node C     m5 I_A + (V_A - V_C) / R4a + (V_B - V_C) / R4b = I_E3(V_C)
    VREF       VREF = R3(k) (m3 I_A - I_load)

with m2 = I2(VDD - V_B) / I1(VDD - V_A), m3 = I3(VDD - VREF) / I1(VDD - V_A) and
m5 = I5(VDD - V_C) / I1(VDD - V_A) read off the mirror's own curves, and R3(k) = R3fix + the
five segment positions, each the segment in parallel with its switch (closed: Ron; open: the
switch's leakage).

Q3 carries M5's nearly temperature-flat current, Q1 a PTAT one, so V_EB1 - V_EB3 holds the
VT ln T term that V_EB1 / R2a carries too; R4a and R4b take it off A and B (the curvature
correction).
"""

import bisect
import math
from dataclasses import dataclass, field

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19
BITS = 5
LSB_UNITS = (1, 2, 4, 8, 16)        # segment of bit b, in steps of 1/6 unit


class ModelError(ValueError):
    pass


def kelvin(temp):
    return temp + 273.15


# ---- curves read from block runs ------------------------------------------------------

class Curve:
    """y(x) through measured points, linear between them; x strictly rising."""

    def __init__(self, x, y, what="curve"):
        x, y = list(x), list(y)
        if len(x) < 2 or len(x) != len(y):
            raise ModelError(f"{what}: needs two points or more and equal lengths "
                             f"({len(x)} x, {len(y)} y)")
        for v in x + y:
            if not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ModelError(f"{what}: value {v!r} is not a number")
        if any(b <= a for a, b in zip(x, x[1:])):
            raise ModelError(f"{what}: x does not rise")
        self.x, self.y, self.what = x, y, what
        # a sweep's even steps: the span of x found by division, not by search
        step = (x[-1] - x[0]) / (len(x) - 1)
        even = all(abs(v - (x[0] + k * step)) <= 1e-9 * step for k, v in enumerate(x))
        self._step = step if even else None

    def _span(self, x):
        if not self.x[0] <= x <= self.x[-1]:
            raise ModelError(f"{self.what}: {x:.6g} lies outside the run's "
                             f"{self.x[0]:.6g} .. {self.x[-1]:.6g}")
        if self._step:
            i = min(int((x - self.x[0]) / self._step), len(self.x) - 2)
        else:
            i = min(max(bisect.bisect_right(self.x, x) - 1, 0), len(self.x) - 2)
        return i, (x - self.x[i]) / (self.x[i + 1] - self.x[i])

    def __call__(self, x):
        i, f = self._span(x)
        return self.y[i] + f * (self.y[i + 1] - self.y[i])

    def slope(self, x):
        i, _ = self._span(x)
        return (self.y[i + 1] - self.y[i]) / (self.x[i + 1] - self.x[i])


class Junction:
    """Emitter current against emitter voltage, exponential between the measured points."""

    def __init__(self, volts, amps, what="junction"):
        amps = list(amps)
        if any(not isinstance(a, (int, float)) or not a > 0 for a in amps):
            raise ModelError(f"{what}: the emitter current must be positive at every point")
        self.log = Curve(volts, [math.log(a) for a in amps], what)
        if any(b <= a for a, b in zip(self.log.y, self.log.y[1:])):
            raise ModelError(f"{what}: the current does not rise with the voltage")
        self.what = what

    def current(self, volts):
        return math.exp(self.log(volts))

    def conductance(self, volts):
        return self.current(volts) * self.log.slope(volts)

    def current_and_conductance(self, volts):
        i, f = self.log._span(volts)
        ys, xs = self.log.y, self.log.x
        amps = math.exp(ys[i] + f * (ys[i + 1] - ys[i]))
        return amps, amps * (ys[i + 1] - ys[i]) / (xs[i + 1] - xs[i])

    def voltage(self, amps):
        """The emitter voltage that carries amps (the inverse curve)."""
        if not amps > 0:
            raise ModelError(f"{self.what}: no emitter voltage carries {amps!r} A")
        y = math.log(amps)
        ys = self.log.y
        if not ys[0] <= y <= ys[-1]:
            raise ModelError(f"{self.what}: {amps:.4g} A lies outside the run")
        i = min(max(bisect.bisect_right(ys, y) - 1, 0), len(ys) - 2)
        xs = self.log.x
        return xs[i] + (y - ys[i]) / (ys[i + 1] - ys[i]) * (xs[i + 1] - xs[i])


# ---- one temperature and supply -------------------------------------------------------

@dataclass
class Blocks:
    """The block results at one temperature, supply and code."""
    temp: float
    vdd: float
    code: int
    q1: Junction                 # cr_pnp8, emitter EA (one device)
    q2: Junction                 # cr_pnp8, emitter EB (eight devices)
    q3: Junction                 # cr_pnp8, emitter EC (one device, like Q1)
    r2a: float                   # cr_res, with C held
    r2b: float
    r4a: float                   # A to C
    r4b: float                   # B to C
    r1: float
    r3fix: float
    segments: tuple              # cr_res, bits 0..4 (1/6, 1/3, 2/3, 4/3, 8/3 units)
    switches: tuple              # cr_trim, bits 0..4: the switch's own conductance at this code
    i1: Curve                    # cr_mirror, branch currents against drain voltage
    i2: Curve
    i3: Curve
    i5: Curve                    # M5, Q3's bias into C
    vos: float                   # cr_amp, V_B - V_A at which it sinks M0's current
    extra: dict = field(default_factory=dict)   # levels of the block runs, for the record

    def __post_init__(self):
        for name in ("q1", "q2", "q3"):
            if not isinstance(getattr(self, name), Junction):
                raise ModelError(f"{name}: no emitter curve ({getattr(self, name)!r})")
        for name in ("i1", "i2", "i3", "i5"):
            if not isinstance(getattr(self, name), Curve):
                raise ModelError(f"{name}: no branch curve ({getattr(self, name)!r})")
        for name in ("r2a", "r2b", "r4a", "r4b", "r1", "r3fix"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or not value > 0:
                raise ModelError(f"{name}: {value!r} is not a resistance")
        for name in ("temp", "vdd", "vos"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise ModelError(f"{name}: {value!r} is not a number")

    def r3(self):
        """R3(k): the fixed part and each segment in parallel with its switch."""
        return self.r3fix + sum(self.position(b) for b in range(BITS))

    def position(self, bit):
        return 1 / (1 / self.segments[bit] + self.switches[bit])

    def m2(self, v_a, v_b):
        return self.i2(self.vdd - v_b) / self.i1(self.vdd - v_a)

    def m3(self, v_a, vref):
        return self.i3(self.vdd - vref) / self.i1(self.vdd - v_a)

    def m5(self, v_a, v_c):
        return self.i5(self.vdd - v_c) / self.i1(self.vdd - v_a)


@dataclass
class Core:
    """The core's solution at one temperature."""
    v_a: float
    v_b: float
    v_eb: float
    v_c: float
    vref: float
    i_a: float
    i_e1: float
    i_e2: float
    i_e3: float
    m2: float
    m3: float
    m5: float
    r3: float

    @property
    def dveb(self):
        """Emitter drop of Q1 over the eight Q2 at their own currents."""
        return self.v_a - self.v_eb


@dataclass(frozen=True)
class Load:
    """What hangs on VREF: a resistance and a current drawn from it (the tester's meter)."""
    ohms: float = math.inf
    amps: float = 0.0


NO_LOAD = Load()

NODES = ("a", "b", "eb", "c", "vref")


# ---- crossings on measured curves ------------------------------------------------------

class Outside(ModelError):
    """A crossing that lies outside the run: above it (above = True) or below it."""

    def __init__(self, text, above):
        super().__init__(text)
        self.above = above


def falling_root(f, low, high, start, what, tol=1e-14):
    """x in low..high where the falling f crosses zero, f(x) giving its value and slope:
    Newton steps kept inside the bracket, halving it where a step leaves it or shrinks too
    slowly (at a kink of the measured curve)."""
    x = start if start is not None and low < start < high else 0.5 * (low + high)
    fx, d = f(x)
    # the crossing must lie inside the run: the far end on the other side of zero
    if fx > 0 and not f(high)[0] < 0:
        raise Outside(f"{what}: the crossing lies above {high:.4g}", above=True)
    if fx < 0 and not f(low)[0] > 0:
        raise Outside(f"{what}: the crossing lies below {low:.4g}", above=False)
    step = high - low
    for _ in range(200):
        if fx > 0:
            low = x
        elif fx < 0:
            high = x
        else:
            return x
        new = x - fx / d if d < 0 else None
        if new is not None and abs(new - x) < tol:
            return new
        if new is None or not low < new < high or abs(new - x) > 0.5 * step:
            new = 0.5 * (low + high)
        step, x = abs(new - x), new
        if high - low < tol:
            return x
        fx, d = f(x)
    raise ModelError(f"{what}: no convergence")


def rising_root(f, low, high, what, tol=1e-14):
    """x in low..high where f, below zero at low and above it at high, crosses zero: false
    position with the Illinois halving of the end that stays."""
    f_low, f_high = f(low), f(high)
    if not f_low < 0 < f_high:
        raise ModelError(f"{what}: no crossing between {low:.6g} and {high:.6g}")
    kept = 0
    x = low
    for _ in range(200):
        new = (low * f_high - high * f_low) / (f_high - f_low)
        if not low < new < high:
            new = 0.5 * (low + high)
        done = abs(new - x) < tol
        x = new
        fx = f(x)
        if fx == 0 or done or high - low < tol:
            return x
        if fx < 0:
            low, f_low = x, fx
            if kept < 0:
                f_high *= 0.5
            kept = -1
        else:
            high, f_high = x, fx
            if kept > 0:
                f_low *= 0.5
            kept = 1
    raise ModelError(f"{what}: no convergence")


# ---- the node equations ------------------------------------------------------------------

def solve(b, load=NO_LOAD, inject=None, vos=None, branches=None):
    """Solve the node equations for V_A; inject = currents pushed into A, B, EB, C, VREF.

    branches: a Core of the same part solved before, at any code and load with nothing pushed
    into A, B, EB or C and the same offset: neither R3 nor the load moves A, B, EB or C, so
    only VREF is solved again.
    """
    unknown = set(inject or {}) - set(NODES)
    if unknown:
        raise ModelError(f"no node {', '.join(sorted(unknown))} to inject into")
    inj = {**dict.fromkeys(NODES, 0.0), **(inject or {})}
    if branches is None:
        v_a, v_b, v_eb, v_c, i_a = solve_branches(b, inj, b.vos if vos is None else vos)
    elif vos is not None or any(inj[n] for n in ("a", "b", "eb", "c")):
        raise ModelError("a part's branches are reused only with its own offset and nothing "
                         "pushed into A, B, EB or C")
    else:
        v_a, v_b, v_eb, v_c, i_a = (branches.v_a, branches.v_b, branches.v_eb, branches.v_c,
                                    branches.i_a)

    # M3's current depends on VREF through its VSD: a few turns settle it
    r3 = b.r3()
    vref = r3 * b.m2(v_a, v_b) * i_a
    for _ in range(50):
        m3 = b.m3(v_a, vref)
        new = (m3 * i_a + inj["vref"] - load.amps) / (1 / r3 + 1 / load.ohms)
        if abs(new - vref) < 1e-13:
            vref = new
            break
        vref = new
    else:
        raise ModelError(f"{b.temp} C: VREF does not settle against M3's VSD")
    return Core(v_a=v_a, v_b=v_b, v_eb=v_eb, v_c=v_c, vref=vref, i_a=i_a,
                i_e1=b.q1.current(v_a), i_e2=b.q2.current(v_eb), i_e3=b.q3.current(v_c),
                m2=b.m2(v_a, v_b), m3=b.m3(v_a, vref), m5=b.m5(v_a, v_c), r3=r3)


def solve_branches(b, inj, offset):
    """V_A, V_B, V_EB, V_C and I_A: nodes A, B, EB and C, with the currents inj pushed in."""
    last_c = [None]          # node C's last solution, where the next one starts

    def node_a(v_a, v_c):
        """I_A: what M1 brings into A."""
        return v_a / b.r2a + (v_a - v_c) / b.r4a + b.q1.current(v_a) - inj["a"]

    def node_c(v_a, v_b):
        """V_C: Q3 carries M5's current and what R4a and R4b bring from A and B."""
        i1, i_e1 = b.i1(b.vdd - v_a), b.q1.current(v_a)       # V_A is held here

        def residual(v_c):
            """Node C's sum and its slope (M5's own drain slope left out: Newton's steps only)."""
            i_e3, g_e3 = b.q3.current_and_conductance(v_c)
            m5 = b.i5(b.vdd - v_c) / i1
            i_a = v_a / b.r2a + (v_a - v_c) / b.r4a + i_e1 - inj["a"]
            return (m5 * i_a + (v_a - v_c) / b.r4a + (v_b - v_c) / b.r4b + inj["c"] - i_e3,
                    -(m5 + 1) / b.r4a - 1 / b.r4b - g_e3)

        last_c[0] = falling_root(residual, b.q3.log.x[0], b.q3.log.x[-1], last_c[0],
                                 f"{b.temp} C, V_A {v_a:.4g} V: node C inside Q3's run")
        return last_c[0]

    def branch_b(v_a):
        v_b = v_a + offset
        v_c = node_c(v_a, v_b)
        i_a = node_a(v_a, v_c)
        i_r1 = b.m2(v_a, v_b) * i_a + inj["b"] - v_b / b.r2b - (v_b - v_c) / b.r4b
        return v_b, v_c, i_a, i_r1, v_b - b.r1 * i_r1

    def residual(v_a):
        # Q2 carries less than R1 brings above the working point, more below it; far above
        # it Q1's current, which M5 copies, lifts C over Q3's run, and far below it C falls under
        try:
            _, _, _, i_r1, v_eb = branch_b(v_a)
        except Outside as e:
            return 1.0 if e.above else -1.0
        if v_eb <= b.q2.log.x[0]:
            return 1.0
        if v_eb >= b.q2.log.x[-1]:
            return -1.0
        return i_r1 + inj["eb"] - b.q2.current(v_eb)

    # The working point is the highest crossing: walk down from the top of the pnp run. Far
    # below it the pnp are off and the mirror's ratio error alone can cross again (the weak state).
    high = b.q1.log.x[-1]
    if not residual(high) > 0:
        raise ModelError(f"{b.temp} C: no working point of the core inside the pnp run")
    low = high
    while residual(low) > 0:
        high, low = low, low - 0.01
        if low < b.q1.log.x[0]:
            raise ModelError(f"{b.temp} C: no working point of the core inside the pnp run")
    v_a = rising_root(residual, low, high, f"{b.temp} C: the working point")
    v_b, v_c, i_a, i_r1, v_eb = branch_b(v_a)
    if v_eb <= b.q2.log.x[0]:
        raise ModelError(f"{b.temp} C: V_EB {v_eb:.4g} V lies below the pnp run")
    # a crossing at the edge of a run is a jump of the residual, not a working point
    if not abs(residual(v_a)) <= 1e-6 * abs(i_r1):
        raise ModelError(f"{b.temp} C: no working point of the core: the node equations jump "
                         f"at V_A {v_a:.4g} V (C or EB at the edge of its pnp run)")
    return v_a, v_b, v_eb, v_c, i_a


# ---- the first-order form -------------------------------------------------------------

@dataclass
class FirstOrder:
    vref: float          # (R3/R2)(V_EB1 + (R2/R1) dV_EB + (R2/R4)(V_EB1 - V_EB3)), R2 = R2a, R4 = R4a
    ctat: float          # (R3/R2) V_EB1
    ptat: float          # (R3/R1) dV_EB
    curv: float          # (R3/R4) (V_EB1 - V_EB3)
    z_a: float           # V_A / i with i, m2 i, m5 i pushed into A, B, C (the network below)
    z_b: float           # V_B / i
    offset_gain: float   # m3 R3 / (Z_B - Z_A)


def first_order(b, core):
    """VREF as its three parts at the solved levels, and the offset's gain.

    With a ratio-exact mirror, R2a = R2b and R4a = R4b, Q1 and R1 carry one current, so
    I_A = V_EB1 / R2 + dV_EB / R1 + (V_EB1 - V_EB3) / R4. For the offset: the mirror pushes
    i, m2 i and m5 i into A, B and C of the small-signal network

        g_A V_A - V_C / R4a = i          g_A = 1/R2a + g_E1 + 1/R4a
        g_B V_B - V_C / R4b = m2 i       g_B = 1/R2b + 1/(R1 + 1/g_E2) + 1/R4b
        g_C V_C - V_A / R4a - V_B / R4b = m5 i     g_C = 1/R4a + 1/R4b + g_E3

    and V_B - V_A = V_os sets i, which VREF carries as m3 R3 i.
    """
    r3 = core.r3
    ctat = r3 / b.r2a * core.v_a
    ptat = r3 / b.r1 * core.dveb
    curv = r3 / b.r4a * (core.v_a - core.v_c)
    g_a = 1 / b.r2a + b.q1.conductance(core.v_a) + 1 / b.r4a
    g_b = 1 / b.r2b + 1 / (b.r1 + 1 / b.q2.conductance(core.v_eb)) + 1 / b.r4b
    g_c = 1 / b.r4a + 1 / b.r4b + b.q3.conductance(core.v_c)
    # C with A and B put in: V_A = (1 + V_C / R4a) / g_A and V_B = (m2 + V_C / R4b) / g_B, i = 1
    v_c = ((core.m5 + 1 / (b.r4a * g_a) + core.m2 / (b.r4b * g_b))
           / (g_c - 1 / (b.r4a ** 2 * g_a) - 1 / (b.r4b ** 2 * g_b)))
    z_a = (1 + v_c / b.r4a) / g_a
    z_b = (core.m2 + v_c / b.r4b) / g_b
    return FirstOrder(vref=ctat + ptat + curv, ctat=ctat, ptat=ptat, curv=curv, z_a=z_a,
                      z_b=z_b, offset_gain=core.m3 * r3 / (z_b - z_a))


def offset_gain(b, step=1e-5):
    """dVREF/dV_os of the full equations, by central difference."""
    up = solve(b, vos=b.vos + step).vref
    down = solve(b, vos=b.vos - step).vref
    return (up - down) / (2 * step)


# ---- noise at 1 kHz -------------------------------------------------------------------

def transfer(b, node, step=1e-11):
    """dVREF/dI of a current pushed into a node (A, B, EB, C, VREF), by central difference."""
    up = solve(b, inject={node: step}).vref
    down = solve(b, inject={node: -step}).vref
    return (up - down) / (2 * step)


def transfer_across(b, plus, minus, step=1e-11):
    """dVREF/dI of a current pushed into plus and drawn from minus."""
    up = solve(b, inject={plus: step, minus: -step}).vref
    down = solve(b, inject={plus: -step, minus: step}).vref
    return (up - down) / (2 * step)


def shot(amps):
    """Shot noise density of a junction current, A/rtHz."""
    return math.sqrt(2 * Q_ELECTRON * amps)


def _densities(values, count, what):
    values = tuple(values)
    if len(values) != count:
        raise ModelError(f"{what}: {count} densities are needed, {len(values)} given")
    for v in values:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0:
            raise ModelError(f"{what}: density {v!r} is not a number")
    return values


def noise_shares(b, core, amp_en, mirror_in, pnp_in):
    """Output noise density squared at VREF (V^2/Hz) of each source.

    amp_en: the amplifier's input-referred density (V/rtHz) from a .noise run of cr_amp;
    mirror_in: the drain current densities (A/rtHz) of M1, M2, M3, M5 with the gate held;
    pnp_in: the emitter current densities (A/rtHz) of Q1, of the eight Q2 and of Q3 with the
    emitters held. The kit's pnp carry flicker noise well above their shot noise at 1 kHz,
    so the runs' densities stand in for 2qI.
    """
    i1, i2, i3, i5 = _densities(mirror_in, 4, "mirror noise (M1, M2, M3, M5)")
    e1, e2, e3 = _densities(pnp_in, 3, "pnp noise (Q1, Q2, Q3)")
    (amp_en,) = _densities((amp_en,), 1, "amplifier noise")
    kt4 = 4 * K_BOLTZMANN * kelvin(b.temp)
    t_a, t_b, t_c, t_v = (transfer(b, n) for n in ("a", "b", "c", "vref"))
    t_r1 = transfer_across(b, "b", "eb")
    t_r4a = transfer_across(b, "a", "c")
    t_r4b = transfer_across(b, "b", "c")
    t_eb = transfer(b, "eb")
    gain = offset_gain(b)
    return {
        "R2a": kt4 / b.r2a * t_a ** 2,
        "R2b": kt4 / b.r2b * t_b ** 2,
        "R1": kt4 / b.r1 * t_r1 ** 2,
        "R4a": kt4 / b.r4a * t_r4a ** 2,
        "R4b": kt4 / b.r4b * t_r4b ** 2,
        "R3": kt4 / core.r3 * t_v ** 2,
        "Q1": (e1 * t_a) ** 2,
        "Q2": (e2 * t_eb) ** 2,
        "Q3": (e3 * t_c) ** 2,
        "amp": (amp_en * gain) ** 2,
        "M1": (i1 * t_a) ** 2,
        "M2": (i2 * t_b) ** 2,
        "M3": (i3 * t_v) ** 2,
        "M5": (i5 * t_c) ** 2,
    }


def box_ppm(values, ref=0.600, span=105):
    values = list(values)
    if len(values) < 2:
        raise ModelError("tempco: needs two temperatures or more")
    return (max(values) - min(values)) / (ref * span) * 1e6
