"""Model of the cacheref core: its node equations at one temperature and supply.

Every number comes from a run of one block alone at the core's levels (cacheref/blocks.py):
the emitter currents against emitter voltage from cr_pnp8, the resistors from cr_res, the
switches from cr_trim, the branch currents against drain voltage from cr_mirror and the input
offset from cr_amp. The core then obeys

    node A     I_A  = V_A / R2a + I_E1(V_A)
    amplifier  V_B  = V_A + V_os
    node B     m2 I_A = V_B / R2b + I_R1
    node EB    I_R1 = (V_B - V_EB) / R1 = I_E2(V_EB)
    VREF       VREF = R3(k) (m3 I_A - I_load)

with m2 = I2(VDD - V_B) / I1(VDD - V_A) and m3 = I3(VDD - VREF) / I1(VDD - V_A) read off the
mirror's own curves, and R3(k) = R3fix + the five segment positions, each the segment in
parallel with its switch (closed: Ron; open: the switch's leakage).
"""

import bisect
import math
from dataclasses import dataclass, field

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19
BITS = 5
LSB_UNITS = (1, 2, 4, 8, 16)        # segment of bit b, in steps of 1/8 unit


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

    def _span(self, x):
        if not self.x[0] <= x <= self.x[-1]:
            raise ModelError(f"{self.what}: {x:.6g} lies outside the run's "
                             f"{self.x[0]:.6g} .. {self.x[-1]:.6g}")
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
    r2a: float                   # cr_res
    r2b: float
    r1: float
    r3fix: float
    segments: tuple              # cr_res, bits 0..4 (1/8, 1/4, 1/2, 1, 2 units)
    switches: tuple              # cr_trim, bits 0..4: the switch's own conductance at this code
    i1: Curve                    # cr_mirror, branch currents against drain voltage
    i2: Curve
    i3: Curve
    vos: float                   # cr_amp, V_B - V_A at which it sinks M0's current
    extra: dict = field(default_factory=dict)   # levels of the block runs, for the record

    def r3(self):
        """R3(k): the fixed part and each segment in parallel with its switch."""
        return self.r3fix + sum(self.position(b) for b in range(BITS))

    def position(self, bit):
        return 1 / (1 / self.segments[bit] + self.switches[bit])

    def m2(self, v_a, v_b):
        return self.i2(self.vdd - v_b) / self.i1(self.vdd - v_a)

    def m3(self, v_a, vref):
        return self.i3(self.vdd - vref) / self.i1(self.vdd - v_a)


def parallel(a, b):
    return a * b / (a + b)


@dataclass
class Core:
    """The core's solution at one temperature."""
    v_a: float
    v_b: float
    v_eb: float
    vref: float
    i_a: float
    i_e1: float
    i_e2: float
    m2: float
    m3: float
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


def solve(b, load=NO_LOAD, inject=None, vos=None):
    """Solve the node equations for V_A; inject = currents pushed into A, B, EB, VREF."""
    inj = {"a": 0.0, "b": 0.0, "eb": 0.0, "vref": 0.0, **(inject or {})}
    offset = b.vos if vos is None else vos

    def branch_b(v_a):
        v_b = v_a + offset
        i_a = v_a / b.r2a + b.q1.current(v_a) - inj["a"]
        i_r1 = b.m2(v_a, v_b) * i_a + inj["b"] - v_b / b.r2b
        return v_b, i_a, i_r1, v_b - b.r1 * i_r1

    def residual(v_a):
        # Q2 carries less than R1 brings above the working point, more below it
        _, _, i_r1, v_eb = branch_b(v_a)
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
    for _ in range(200):
        mid = 0.5 * (low + high)
        if residual(mid) < 0:
            low = mid
        else:
            high = mid
        if high - low < 1e-15:
            break
    v_a = 0.5 * (low + high)
    v_b, i_a, i_r1, v_eb = branch_b(v_a)
    if v_eb <= b.q2.log.x[0]:
        raise ModelError(f"{b.temp} C: V_EB {v_eb:.4g} V lies below the pnp run")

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
    return Core(v_a=v_a, v_b=v_b, v_eb=v_eb, vref=vref, i_a=i_a,
                i_e1=b.q1.current(v_a), i_e2=b.q2.current(v_eb),
                m2=b.m2(v_a, v_b), m3=b.m3(v_a, vref), r3=r3)


# ---- the first-order form -------------------------------------------------------------

@dataclass
class FirstOrder:
    vref: float          # (R3/R2)(V_EB1 + (R2/R1) dV_EB), R2 = R2a, at the solved V_EB1 and dV_EB
    ctat: float          # (R3/R2) V_EB1
    ptat: float          # (R3/R1) dV_EB
    z_a: float           # R2a in parallel with Q1's emitter
    z_b: float           # R2b in parallel with R1 and Q2's emitter in series
    offset_gain: float   # R3 / (Z_B - Z_A)


def first_order(b, core):
    r3 = core.r3
    z_a = parallel(b.r2a, 1 / b.q1.conductance(core.v_a))
    z_b = parallel(b.r2b, b.r1 + 1 / b.q2.conductance(core.v_eb))
    ctat = r3 / b.r2a * core.v_a
    ptat = r3 / b.r1 * core.dveb
    return FirstOrder(vref=ctat + ptat, ctat=ctat, ptat=ptat, z_a=z_a, z_b=z_b,
                      offset_gain=r3 / (z_b - z_a))


def offset_gain(b, step=1e-5):
    """dVREF/dV_os of the full equations, by central difference."""
    up = solve(b, vos=b.vos + step).vref
    down = solve(b, vos=b.vos - step).vref
    return (up - down) / (2 * step)


# ---- noise at 1 kHz -------------------------------------------------------------------

def transfer(b, node, step=1e-11):
    """dVREF/dI of a current pushed into a node (A, B, EB, VREF), by central difference."""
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


def noise_shares(b, core, amp_en, mirror_in, pnp_in):
    """Output noise density squared at VREF (V^2/Hz) of each source.

    amp_en: the amplifier's input-referred density (V/rtHz) from a .noise run of cr_amp;
    mirror_in: the drain current densities (A/rtHz) of M1, M2, M3 with the gate held;
    pnp_in: the emitter current densities (A/rtHz) of Q1 and of the eight Q2 with the
    emitters held. The kit's pnp carry flicker noise well above their shot noise at 1 kHz,
    so the runs' densities stand in for 2qI.
    """
    kt4 = 4 * K_BOLTZMANN * kelvin(b.temp)
    t_a, t_b, t_v = transfer(b, "a"), transfer(b, "b"), transfer(b, "vref")
    t_r1 = transfer_across(b, "b", "eb")
    t_eb = transfer(b, "eb")
    gain = offset_gain(b)
    i1, i2, i3 = mirror_in
    return {
        "R2a": kt4 / b.r2a * t_a ** 2,
        "R2b": kt4 / b.r2b * t_b ** 2,
        "R1": kt4 / b.r1 * t_r1 ** 2,
        "R3": kt4 / core.r3 * t_v ** 2,
        "Q1": (pnp_in[0] * t_a) ** 2,
        "Q2": (pnp_in[1] * t_eb) ** 2,
        "amp": (amp_en * gain) ** 2,
        "M1": (i1 * t_a) ** 2,
        "M2": (i2 * t_b) ** 2,
        "M3": (i3 * t_v) ** 2,
    }


def box_ppm(values, ref=0.600, span=105):
    values = list(values)
    if len(values) < 2:
        raise ModelError("tempco: needs two temperatures or more")
    return (max(values) - min(values)) / (ref * span) * 1e6
