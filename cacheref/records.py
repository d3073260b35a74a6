"""The model's long records: block mismatch sigmas, 1,000 model samples a corner, trim on each.

Each sample draws the amplifier's offset, the mirror's M2/M1, M3/M1 and M5/M1 ratios (together,
with their covariances), the three resistor ratios, the pnp array's emitter drop and Q3's
emitter voltage against Q1's from the sigmas that block runs over mismatch samples gave,
applies them to the nominal Blocks of the corner (cacheref/recordbench.py) and trims the result
with the product procedure. The trimmed part is then swept over the trim bench's temperatures at
the corner's supply, on nominal Blocks that the same bench builds at each of them, for its
trimmed tempco; the box of that curve is split into its curvature (the box of what is left
once the best straight line is taken off) and its slope (the rest).

Q3 against Q1 is the kit's pnp mismatch: the kit draws each pnp's IS (and BF) alone, so with
one unit's sigma s the array's drop Q1 - Q2 (one unit against eight) has s sqrt(9/8) and
Q3 - Q1 has s sqrt(2): 4/3 of the drop's sigma, correlated with it by -s^2 (-2/3), since Q1
is in both. pnp8_dveb measures the drop; 200 seeds of the three devices alone in the kit's
models gave 1.33 and -0.74.

    python3 -m cacheref.records RUNS OUTPUT.md   (RUNS: the folder of scripts/model_records.sh)
"""

import copy
import json
import math
import random
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cacheref import model, trim
from cacheref.model import Blocks, Curve, Junction, ModelError
from cacheref.modelbench import METER
from cacheref.trimbench import T_TRIM

CORNERS = ("tt", "slow_cold", "fast_hot", "skew_fs_cold", "skew_sf_hot")
CODE_LOW, CODE_HIGH = 12, 19          # 01100 and 10011: every switch closed in one, open in the other
OUTPUT = "model_blocks.json"
SAMPLES = 1000
SEED = 1
BLOCK_SAMPLES = 20

# sources in the order each sample draws them
SOURCES = ("offset", "mirror", "r2a_r1", "r2b_r2a", "r3_r2a", "pnp", "pnp3")
SOURCE_NAMES = {
    "offset": "amplifier offset V_os",
    "mirror": "mirror M2/M1, M3/M1 and M5/M1",
    "r2a_r1": "R2a/R1",
    "r2b_r2a": "R2b/R2a",
    "r3_r2a": "R3/R2a",
    "pnp": "pnp array emitter drop",
    "pnp3": "Q3 against Q1",
}

# Q3 - Q1 against the array's drop Q1 - Q2 (one unit against eight), per-device draws
VEB31_PER_DVEB = math.sqrt(2 / (1 + 1 / 8))           # 4/3
VEB31_DVEB_CORRELATION = -1 / (VEB31_PER_DVEB * (1 + 1 / 8))   # -2/3

# Revision B on transistors: the trial run of revision B on 63e2ce4 with the trim constants of
# ae56994, signoff sim, five corners, 20 samples (trim bench logs and the short benches);
# figures over all five corners, with the corner where the worst one fell
TRANSISTOR_RUN = ("trial run of revision B on 63e2ce4 with the trim constants of ae56994, "
                  "signoff sim, five corners, 20 samples")
TRANSISTOR_SUPPLY_UA_TT = 3.88
TRANSISTOR_IN_RANGE = (100, 100)                  # parts in range, of parts
TRANSISTOR_WORST_PCT = (0.312, "skew_fs_cold")    # trimmed accuracy, worst of 1.62/1.8/1.98 V
TRANSISTOR_TEMPCO_WORST = (49.2, "slow_cold")     # ppm/C, trimmed, box method
TRANSISTOR_TEMPCO_BEST = 7.6                      # ppm/C
TRANSISTOR_TEMPCO_TT_NOMINAL = 6.38               # ppm/C
TRANSISTOR_PSRR_WORST = (48.3, "slow_cold")       # dB
TRANSISTOR_PM_WORST = (64.7, "fast_hot")          # deg
TRANSISTOR_STEP_WORST = (0.58, "skew_fs_cold")    # %
TRANSISTOR_CODES = (9, 24)                        # over the 100 samples
TRANSISTOR_NOMINAL_CODE = 14


class RecordError(ValueError):
    pass


# ---- the nominal Blocks as JSON ------------------------------------------------------------

def blocks_json(b):
    return {
        "temp": b.temp, "vdd": b.vdd, "code": b.code,
        "q1": {"volts": b.q1.log.x, "log_amps": b.q1.log.y},
        "q2": {"volts": b.q2.log.x, "log_amps": b.q2.log.y},
        "q3": {"volts": b.q3.log.x, "log_amps": b.q3.log.y},
        "r2a": b.r2a, "r2b": b.r2b, "r4a": b.r4a, "r4b": b.r4b, "r1": b.r1, "r3fix": b.r3fix,
        "segments": list(b.segments), "switches": list(b.switches),
        "i1": {"vsd": b.i1.x, "amps": b.i1.y},
        "i2": {"vsd": b.i2.x, "amps": b.i2.y},
        "i3": {"vsd": b.i3.x, "amps": b.i3.y},
        "i5": {"vsd": b.i5.x, "amps": b.i5.y},
        "vos": b.vos,
    }


def _junction(data, what):
    log = Curve(data["volts"], data["log_amps"], what)
    return Junction(log.x, [math.exp(y) for y in log.y], what)


def blocks_from_json(data):
    """Blocks from blocks_json; a missing or garbled entry fails."""
    try:
        b = Blocks(temp=_num(data["temp"], "temp"), vdd=_num(data["vdd"], "vdd"),
                   code=int(data["code"]),
                   q1=_junction(data["q1"], "Q1"), q2=_junction(data["q2"], "Q2"),
                   q3=_junction(data["q3"], "Q3"),
                   r2a=_num(data["r2a"], "r2a"), r2b=_num(data["r2b"], "r2b"),
                   r4a=_num(data["r4a"], "r4a"), r4b=_num(data["r4b"], "r4b"),
                   r1=_num(data["r1"], "r1"), r3fix=_num(data["r3fix"], "r3fix"),
                   segments=tuple(_num(v, "segment") for v in data["segments"]),
                   switches=tuple(_num(v, "switch") for v in data["switches"]),
                   i1=Curve(data["i1"]["vsd"], data["i1"]["amps"], "I1"),
                   i2=Curve(data["i2"]["vsd"], data["i2"]["amps"], "I2"),
                   i3=Curve(data["i3"]["vsd"], data["i3"]["amps"], "I3"),
                   i5=Curve(data["i5"]["vsd"], data["i5"]["amps"], "I5"),
                   vos=_num(data["vos"], "vos"))
    except (KeyError, TypeError) as e:
        raise RecordError(f"model blocks: entry {e} missing or garbled") from None
    except ModelError as e:
        raise RecordError(f"model blocks: {e}") from None
    if len(b.segments) != model.BITS or len(b.switches) != model.BITS:
        raise RecordError("model blocks: five segments and five switches are needed")
    return b


def _num(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{what}: {value!r} is not a number")
    return float(value)


def _read_json(path):
    """The record bench's JSON file, parsed."""
    try:
        return json.loads(Path(path).read_text())
    except OSError as e:
        raise RecordError(f"cannot read {path}: {e.strerror}") from None
    except json.JSONDecodeError as e:
        raise RecordError(f"{path}: not JSON ({e.msg})") from None


def read_blocks(path):
    """The two nominal builds (CODE_LOW, CODE_HIGH) of the record bench's JSON."""
    data = _read_json(path)
    builds = data.get("blocks") if isinstance(data, dict) else None
    if not isinstance(builds, list) or len(builds) != 2:
        raise RecordError(f"{path}: two builds of the blocks are needed")
    low, high = (blocks_from_json(d) for d in builds)
    if (low.code, high.code) != (CODE_LOW, CODE_HIGH):
        raise RecordError(f"{path}: builds at codes {low.code} and {high.code}, "
                          f"not {CODE_LOW} and {CODE_HIGH}")
    return low, high


def read_sweep(path):
    """The nominal builds over temperature, {temp: (low, high)}, at the corner's supply."""
    data = _read_json(path)
    points = data.get("sweep") if isinstance(data, dict) else None
    if not isinstance(points, list):
        raise RecordError(f"{path}: no temperature sweep")
    sweep = {}
    for point in points:
        if not isinstance(point, list) or len(point) != 2:
            raise RecordError(f"{path}: two builds of the blocks are needed at each temperature")
        low, high = (blocks_from_json(d) for d in point)
        if (low.code, high.code) != (CODE_LOW, CODE_HIGH) or low.temp != high.temp \
                or low.vdd != high.vdd:
            raise RecordError(f"{path}: the sweep's builds at {low.temp:g} C do not pair")
        if low.temp in sweep:
            raise RecordError(f"{path}: {low.temp:g} C twice in the sweep")
        sweep[low.temp] = (low, high)
    if len(sweep) < 3 or T_TRIM not in sweep or len({b.vdd for b, _ in sweep.values()}) != 1:
        raise RecordError(f"{path}: the sweep needs three temperatures or more at one supply, "
                          f"{T_TRIM} C among them")
    return dict(sorted(sweep.items()))


# ---- the block runs over mismatch samples -------------------------------------------------

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_log(path, names):
    """The figures names from one run's log; a missing, repeated or garbled value fails."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as e:
        raise RecordError(f"cannot read {path}: {e.strerror}") from None
    found = {}
    for line in text.splitlines():
        if re.match(r"^\s*Error", line):
            raise RecordError(f"{path}: {line.strip()}")
        m = FIGURE_LINE.match(line)
        if m and m.group(1) in names:
            if m.group(1) in found:
                raise RecordError(f"{path}: {m.group(1)} printed twice")
            try:
                value = float(m.group(2))
            except ValueError:
                raise RecordError(f"{path}: {m.group(1)} = {m.group(2)!r} is not a number") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}: {m.group(1)} is {value}")
            found[m.group(1)] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return found


def read_samples(folder, bench, where, names, count=BLOCK_SAMPLES):
    """Each sample's figures from a `signoff sim ... --samples N --out folder` run.

    where: the corner, with signoff's _temp_T_vdd_V after it for a run with --at.
    """
    runs = Path(folder) / "spec" / bench
    out = []
    for k in range(1, count + 1):
        out.append(read_log(runs / f"{where}_sample_{k}" / "run.log", names))
    extra = runs / f"{where}_sample_{count + 1}"
    if extra.exists():
        raise RecordError(f"{runs}: more than {count} samples")
    return out


def worst(values):
    """The value farthest from zero, with its sign; the first of equal magnitudes."""
    values = list(values)
    if not values:
        raise RecordError("worst: no values")
    return max(values, key=abs)


def sigma(values, what):
    values = list(values)
    if len(values) < 3:
        raise RecordError(f"{what}: {len(values)} samples are too few for a sigma")
    return statistics.stdev(values)


def covariance(xs, ys):
    xs, ys = list(xs), list(ys)
    if len(xs) != len(ys) or len(xs) < 3:
        raise RecordError("covariance: unequal or too few samples")
    mx, my = statistics.fmean(xs), statistics.fmean(ys)
    return sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / (len(xs) - 1)


@dataclass
class Sigmas:
    """One sigma of each source: V_os and the emitter voltages in V, the ratios relative."""
    vos: float = 0.0
    m2: float = 0.0
    m3: float = 0.0
    m5: float = 0.0
    m23: float = 0.0                 # covariances of M2/M1, M3/M1 and M5/M1
    m25: float = 0.0
    m35: float = 0.0
    r2a_r1: float = 0.0
    r2b_r2a: float = 0.0
    r3_r2a: float = 0.0
    dveb: float = 0.0                # Q1 - Q2
    veb31: float = 0.0               # Q3 - Q1
    veb31_dveb: float = 0.0          # their covariance (Q1 is in both)
    counts: dict = field(default_factory=dict)

    def scaled(self, source, factor):
        """A copy with one source's sigma (and its covariances) times factor."""
        out = copy.deepcopy(self)
        for name in SOURCE_FIELDS[source]:
            setattr(out, name, factor * getattr(out, name))
        if source == "mirror":
            for name in ("m23", "m25", "m35"):
                setattr(out, name, factor * factor * getattr(out, name))
        if source in ("pnp", "pnp3"):
            out.veb31_dveb *= factor
        return out

    def mirror_covariance(self):
        return [[self.m2 ** 2, self.m23, self.m25],
                [self.m23, self.m3 ** 2, self.m35],
                [self.m25, self.m35, self.m5 ** 2]]


# the deviations of Draw, and sigmas of Sigmas, that each source moves
SOURCE_FIELDS = {"offset": ("vos",), "mirror": ("m2", "m3", "m5"), "r2a_r1": ("r2a_r1",),
                 "r2b_r2a": ("r2b_r2a",), "r3_r2a": ("r3_r2a",), "pnp": ("dveb",),
                 "pnp3": ("veb31",)}


TESTER = "_tester"      # folders of the runs at the tester's 27 C and 1.8 V


def read_sigmas(runs, corner, count=BLOCK_SAMPLES, tester=False):
    """The sigmas of one corner from the four block runs under runs/corner.

    tester: amp_offset, mirror and pnp8_dveb from their runs at 27 C and 1.8 V (tt is there).
    """
    base = Path(runs) / corner
    again = tester and corner != "tt"
    amp_at = f"{corner}_temp_27.0_vdd_1.8" if again else corner
    pnp_at = f"{corner}_temp_27.0" if again else corner
    suffix = TESTER if again else ""
    amp = read_samples(base / f"amp_offset{suffix}", "amp_offset", amp_at, ["vos_mv"], count)
    mirror = read_samples(base / f"mirror{suffix}", "mirror", amp_at,
                          ["m2_ratio", "m3_ratio", "m5_ratio"], count)
    res = read_samples(base / "res_ratio", "res_ratio", corner,
                       ["r2_r1_err_ppm", "r2b_r2a_err_ppm", "r3_r2_err_ppm"], count)
    pnp = read_samples(base / f"pnp8_dveb{suffix}", "pnp8_dveb", pnp_at, ["dveb_mv"], count)
    m2 = [s["m2_ratio"] for s in mirror]
    m3 = [s["m3_ratio"] for s in mirror]
    m5 = [s["m5_ratio"] for s in mirror]
    dveb = 1e-3 * sigma((s["dveb_mv"] for s in pnp), "dveb_mv")
    veb31 = VEB31_PER_DVEB * dveb
    return Sigmas(
        vos=1e-3 * sigma((s["vos_mv"] for s in amp), "vos_mv"),
        m2=sigma(m2, "m2_ratio"), m3=sigma(m3, "m3_ratio"), m5=sigma(m5, "m5_ratio"),
        m23=covariance(m2, m3), m25=covariance(m2, m5), m35=covariance(m3, m5),
        r2a_r1=1e-6 * sigma((s["r2_r1_err_ppm"] for s in res), "r2_r1_err_ppm"),
        r2b_r2a=1e-6 * sigma((s["r2b_r2a_err_ppm"] for s in res), "r2b_r2a_err_ppm"),
        r3_r2a=1e-6 * sigma((s["r3_r2_err_ppm"] for s in res), "r3_r2_err_ppm"),
        dveb=dveb, veb31=veb31, veb31_dveb=VEB31_DVEB_CORRELATION * dveb * veb31,
        counts={"amp_offset": len(amp), "mirror": len(mirror), "res_ratio": len(res),
                "pnp8_dveb": len(pnp)})


# ---- model samples ----------------------------------------------------------------------

@dataclass
class Draw:
    """One sample's deviations from the nominal part."""
    vos: float = 0.0         # V, added to V_os
    m2: float = 0.0          # relative, I2 scaled by 1 + m2
    m3: float = 0.0
    m5: float = 0.0
    r2a_r1: float = 0.0      # relative error of R2a/R1: R1 scaled by 1 / (1 + e)
    r2b_r2a: float = 0.0     # R2b scaled by 1 + e
    r3_r2a: float = 0.0      # R3 (fixed part and segments) scaled by 1 + e
    dveb: float = 0.0        # V, emitter drop of Q1 over the eight Q2: Q2's curve moved down
    veb31: float = 0.0       # V, Q3's emitter voltage over Q1's: Q3's curve moved up

    def only(self, source):
        return Draw(**{k: getattr(self, k) for k in SOURCE_FIELDS[source]})


def cholesky(cov, what):
    """Lower factor L of a covariance matrix, L L^T = cov; a zero sigma gives a zero row."""
    n = len(cov)
    low = [[0.0] * n for _ in range(n)]
    for i in range(n):
        for j in range(i + 1):
            rest = cov[i][j] - sum(low[i][k] * low[j][k] for k in range(j))
            if i == j:
                if rest < -1e-12 * max(cov[i][i], 1e-30):
                    raise RecordError(f"{what} covariance is not positive semi-definite")
                low[i][i] = math.sqrt(max(rest, 0.0))
            else:
                low[i][j] = rest / low[j][j] if low[j][j] > 0 else 0.0
                if low[j][j] == 0 and abs(rest) > 1e-12 * math.sqrt(cov[i][i] * cov[j][j] + 1e-60):
                    raise RecordError(f"{what} covariance is not positive semi-definite")
    return low


def draws(sig, count=SAMPLES, seed=SEED):
    """count draws from the sigmas; nine unit normals a sample, always in one order (the first
    seven as before M5 and Q3: a part with their sigmas zero draws as it did)."""
    rng = random.Random(seed)
    m = cholesky(sig.mirror_covariance(), "mirror")
    pnp = cholesky([[sig.dveb ** 2, sig.veb31_dveb], [sig.veb31_dveb, sig.veb31 ** 2]], "pnp")
    out = []
    for _ in range(count):
        z = [rng.gauss(0.0, 1.0) for _ in range(9)]
        mz = (z[1], z[2], z[7])
        m2, m3, m5 = (sum(m[i][k] * mz[k] for k in range(3)) for i in range(3))
        out.append(Draw(vos=sig.vos * z[0], m2=m2, m3=m3, m5=m5,
                        r2a_r1=sig.r2a_r1 * z[3], r2b_r2a=sig.r2b_r2a * z[4],
                        r3_r2a=sig.r3_r2a * z[5], dveb=pnp[0][0] * z[6],
                        veb31=pnp[1][0] * z[6] + pnp[1][1] * z[8]))
    return out


class Part:
    """A model part: the nominal builds with one sample's deviations, solved at any code."""

    def __init__(self, low, high, draw=Draw()):
        self.low, self.high, self.draw = low, high, draw
        self.base = apply(low, draw)
        self._cores = {}

    def blocks(self, code):
        """The part at code: each switch closed or open as measured in one of the two builds."""
        if not 0 <= code < trim.CODES:
            raise RecordError(f"code {code} is outside 0..{trim.CODES - 1}")
        switches = []
        for bit in range(model.BITS):
            want_open = (code >> bit) & 1
            from_low = ((CODE_LOW >> bit) & 1) == want_open
            switches.append((self.low if from_low else self.high).switches[bit])
        b = copy.copy(self.base)
        b.code, b.switches = code, tuple(switches)
        return b

    def vref(self, code, load=METER):
        key = (code, load)
        if key not in self._cores:
            # the first solution's branches serve every code and load
            first = next(iter(self._cores.values()), None)
            core = model.solve(self.blocks(code), load, branches=first)
            self._cores[key] = core
        return self._cores[key].vref


def apply(b, d):
    """b with the deviations d: V_os added, I2, I3 and I5 scaled, R1, R2b, R3 against R2a,
    Q2 and Q3 moved against Q1."""
    out = copy.copy(b)
    out.vos = b.vos + d.vos
    if d.m2:
        out.i2 = Curve(b.i2.x, [y * (1 + d.m2) for y in b.i2.y], b.i2.what)
    if d.m3:
        out.i3 = Curve(b.i3.x, [y * (1 + d.m3) for y in b.i3.y], b.i3.what)
    if d.m5:
        out.i5 = Curve(b.i5.x, [y * (1 + d.m5) for y in b.i5.y], b.i5.what)
    out.r1 = b.r1 / (1 + d.r2a_r1)
    out.r2b = b.r2b * (1 + d.r2b_r2a)
    out.r3fix = b.r3fix * (1 + d.r3_r2a)
    out.segments = tuple(s * (1 + d.r3_r2a) for s in b.segments)
    if d.dveb:
        out.q2 = copy.copy(b.q2)
        out.q2.log = Curve([x - d.dveb for x in b.q2.log.x], b.q2.log.y, b.q2.what)
    if d.veb31:
        out.q3 = copy.copy(b.q3)
        out.q3.log = Curve([x + d.veb31 for x in b.q3.log.x], b.q3.log.y, b.q3.what)
    return out


def at_temp(d, temp):
    """The draw at temp: the emitter voltages scale with the absolute temperature (an IS ratio
    moves them by VT ln(ratio)), the rest is as drawn at the trim's 27 C."""
    scale = model.kelvin(temp) / model.kelvin(T_TRIM)
    out = copy.copy(d)
    out.dveb, out.veb31 = d.dveb * scale, d.veb31 * scale
    return out


class Sweep:
    """A model part over temperature: the sweep's nominal builds with one sample's deviations."""

    def __init__(self, sweep, draw=Draw()):
        self.parts = {t: Part(low, high, at_temp(draw, t)) for t, (low, high) in sweep.items()}

    def curve(self, code):
        """VREF at code, meter off, at each temperature of the sweep."""
        return list(self.parts), [p.vref(code, model.NO_LOAD) for p in self.parts.values()]


def line_residual(temps, values):
    """values less their least-squares straight line in temperature."""
    mt, mv = statistics.fmean(temps), statistics.fmean(values)
    stt = sum((t - mt) ** 2 for t in temps)
    if len(temps) < 3 or stt <= 0:
        raise RecordError("the straight line needs three temperatures or more")
    slope = sum((t - mt) * (v - mv) for t, v in zip(temps, values)) / stt
    return [v - mv - slope * (t - mt) for t, v in zip(temps, values)]


@dataclass
class Box:
    """The box of a trimmed curve and its split: curvature, the box of the curve less its best
    straight line; slope, the rest."""
    tc_ppm: float                 # box method, 0.600 V over 105 C, as the trim bench
    box: float                    # V, max - min
    curvature: float              # V

    @property
    def slope(self):
        return self.box - self.curvature

    def text(self):
        return (f"{self.tc_ppm:.1f} ppm/C: box {1e3 * self.box:.3f} mV, curvature "
                f"{1e3 * self.curvature:.3f} mV ({pct(self.curvature, self.box):.0f} %), slope "
                f"{1e3 * self.slope:.3f} mV ({pct(self.slope, self.box):.0f} %)")


def split_box(temps, values):
    residual = line_residual(temps, values)
    return Box(tc_ppm=model.box_ppm(values), box=max(values) - min(values),
               curvature=max(residual) - min(residual))


def trimmed_box(low, high, sweep, d, code=None):
    """(code, Box) of the part with draw d: trimmed at 27 C and 1.8 V, swept at the sweep's supply."""
    if code is None:
        code = trim.trim(Part(low, high, d).vref).code
    return code, split_box(*Sweep(sweep, d).curve(code))


@dataclass
class SampleResult:
    vref0: float                  # VREF at code 0, 27 C, 1.8 V, meter on
    alone: dict                   # VREF at code 0 with each source alone
    code: int = None              # None: the trim refused the part
    in_range: bool = False
    residual_pct: float = None    # VREF at the code, meter off, against 0.600 V
    refused: str = ""
    box: Box = None               # the trimmed curve over the sweep
    unswept: str = ""             # why the model has no trimmed curve


def run_sample(low, high, d, sources=SOURCES, sweep=None):
    part = Part(low, high, d)
    alone = {s: Part(low, high, d.only(s)).vref(0) for s in sources}
    vref0 = part.vref(0)
    try:
        result = trim.trim(part.vref)
    except trim.TrimError as e:
        return SampleResult(vref0=vref0, alone=alone, refused=str(e))
    out = SampleResult(vref0=vref0, alone=alone, code=result.code, in_range=result.in_range,
                       residual_pct=trim.err_pct(part.vref(result.code, model.NO_LOAD)))
    if sweep:
        try:
            out.box = trimmed_box(low, high, sweep, d, result.code)[1]
        except (ModelError, RecordError) as e:
            out.unswept = str(e)
    return out


@dataclass
class CornerRecord:
    corner: str
    sigmas: Sigmas
    nominal_vref0: float
    nominal_code: int
    nominal_vref: dict             # code: VREF with the meter
    offset_gain: float             # dVREF/dV_os at code 0
    mean0: float
    sigma0: float
    alone: dict                    # source: sigma at VREF
    in_range: int
    refused: int
    count: int
    residual_worst: float
    residual_sigma: float
    codes: tuple
    failures: list = field(default_factory=list)
    builds: tuple = ()
    tester: "CornerRecord" = None    # the same with the block sigmas at 27 C and 1.8 V
    nominal_box: Box = None          # the nominal part's trimmed curve
    boxes: list = field(default_factory=list)    # (sample, code, Box) of each swept part
    unswept: list = field(default_factory=list)  # why a part has no trimmed curve
    worst_by_source: dict = field(default_factory=dict)   # source: (code, Box), the worst part's
    sweep_vdd: float = math.nan
    nonlinear: float = 0.0           # rms of VREF(0) less the sum of the sources alone
    offset_mirror: float = 0.0       # correlation of the offset's and the mirror's parts

    @property
    def offset_at_vref(self):
        return self.sigmas.vos * abs(self.offset_gain)

    @property
    def worst_tc(self):
        """(sample, code, Box) of the part with the largest trimmed tempco."""
        return max(self.boxes, key=lambda b: b[2].tc_ppm)


def fault_model(low, high, m3_error):
    """The nominal part with I3 scaled by 1 + m3_error, trimmed: what the model makes of it."""
    part = Part(low, high, Draw(m3=m3_error))
    v0 = part.vref(0)
    head = f"VREF {v0:.4f} V at code 0 ({pct(v0 - Part(low, high).vref(0), 0.6):+.0f} % of 0.600 V)"
    try:
        result = trim.trim(part.vref)
    except trim.TrimError as e:
        return f"{head}; the trim refuses the part ({e})"
    except ModelError as e:
        return f"{head}; the model has no solution at a higher code ({e}), so the part cannot be trimmed"
    state = "in range" if result.in_range else "out of range"
    return (f"{head}; the trim picks code {result.code}, {state}, "
            f"{result.meas_err_pct:+.1f} % at that code")


def run_corner(corner, low, high, sig, count=SAMPLES, seed=SEED, sweep=None):
    """The corner's record; with sweep ({temp: (low, high)}), each trimmed part's tempco too."""
    nominal = Part(low, high)
    nominal_trim = trim.trim(nominal.vref)
    drawn = draws(sig, count, seed)
    results = [run_sample(low, high, d, sweep=sweep) for d in drawn]
    vref0 = [r.vref0 for r in results]
    # how far the sources are from adding linearly, and the draws' chance correlation
    base = nominal.vref(0)
    summed = [sum(r.alone[s] - base for s in SOURCES) for r in results]
    apart = [v - base - t for v, t in zip(vref0, summed)]
    offset = [r.alone["offset"] for r in results]
    mirror = [r.alone["mirror"] for r in results]
    linked = (covariance(offset, mirror) / (statistics.stdev(offset) * statistics.stdev(mirror))
              if min(statistics.pstdev(offset), statistics.pstdev(mirror)) > 0 else 0.0)
    trimmed = [r for r in results if r.code is not None]
    residuals = [r.residual_pct for r in trimmed]
    rec = CornerRecord(
        corner=corner, sigmas=sig, nominal_vref0=nominal.vref(0), nominal_code=nominal_trim.code,
        nominal_vref={k: nominal.vref(k) for k in (0, CODE_LOW, CODE_HIGH, 31)},
        offset_gain=model.offset_gain(nominal.blocks(0)),
        mean0=statistics.fmean(vref0), sigma0=sigma(vref0, "VREF(0)"),
        alone={s: sigma((r.alone[s] for r in results), s) for s in SOURCES},
        in_range=sum(1 for r in trimmed if r.in_range), refused=len(results) - len(trimmed),
        count=len(results),
        residual_worst=worst(residuals) if residuals else math.nan,
        residual_sigma=statistics.stdev(residuals) if len(residuals) > 2 else math.nan,
        codes=(min(r.code for r in trimmed), max(r.code for r in trimmed)) if trimmed else (),
        failures=[r.refused for r in results if r.refused][:3], builds=(low, high),
        nonlinear=statistics.pstdev(apart), offset_mirror=linked)
    if sweep:
        rec.sweep_vdd = next(iter(sweep.values()))[0].vdd
        rec.nominal_box = trimmed_box(low, high, sweep, Draw(), nominal_trim.code)[1]
        rec.boxes = [(k, r.code, r.box) for k, r in enumerate(results) if r.box]
        rec.unswept = [f"part {k}: {r.unswept}" for k, r in enumerate(results) if r.unswept]
        if rec.boxes:
            k = rec.worst_tc[0]
            for s in SOURCES:
                try:
                    rec.worst_by_source[s] = trimmed_box(low, high, sweep, drawn[k].only(s))
                except (ModelError, RecordError, trim.TrimError) as e:
                    rec.worst_by_source[s] = f"no curve: {e}"
    return rec


# ---- the record ---------------------------------------------------------------------------

def read_calls(path):
    """Lines 'key<TAB>exit code<TAB>command<TAB>out folder' of scripts/model_records.sh."""
    calls = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as e:
        raise RecordError(f"cannot read {path}: {e.strerror}") from None
    for n, line in enumerate(lines, 1):
        parts = line.split("\t")
        if len(parts) != 4 or not parts[1].lstrip("-").isdigit():
            raise RecordError(f"{path}, line {n}: garbled")
        calls[parts[0]] = {"rc": int(parts[1]), "command": parts[2], "out": parts[3]}
    return calls


def pct(value, of):
    return 100 * value / of if of else math.nan


def tempco_lines(r):
    """The trimmed tempco's lines of a corner: nominal part, worst part and its split by source."""
    if not r.boxes:
        return ["no part swept"]
    k, code, box = r.worst_tc
    lines = [f"trimmed tempco of the nominal part {r.nominal_box.text()}",
             f"trimmed tempco worst {box.tc_ppm:.1f} ppm/C (part {k}, code {code}), "
             f"median {statistics.median(b.tc_ppm for _, _, b in r.boxes):.1f}; {box.text()}"]
    for s in SOURCES:
        alone = r.worst_by_source.get(s, "not run")
        text = alone if isinstance(alone, str) else f"code {alone[0]}, {alone[1].text()}"
        lines.append(f"  the worst part's {SOURCE_NAMES[s]} alone: {text}")
    return lines


def corner_table(records):
    rows = [
        "| figure | " + " | ".join(r.corner for r in records) + " |",
        "|---|" + "---|" * len(records),
    ]

    def row(name, cells):
        rows.append(f"| {name} | " + " | ".join(cells) + " |")

    row("nominal VREF at code 0, V (meter on)", [f"{r.nominal_vref0:.5f}" for r in records])
    row("nominal code (model's own trim)", [str(r.nominal_code) for r in records])
    row("untrimmed VREF at code 0, mean, V", [f"{r.mean0:.5f}" for r in records])
    row("untrimmed one sigma, mV", [f"{1e3 * r.sigma0:.2f}" for r in records])
    row("untrimmed one sigma, %", [f"{pct(r.sigma0, r.mean0):.2f}" for r in records])
    row("untrimmed one sigma, block sigmas at 27 C and 1.8 V, %",
        [f"{pct(r.tester.sigma0, r.tester.mean0):.2f}" if r.tester else "not run" for r in records])
    row("offset gain dVREF/dV_os at code 0", [f"{r.offset_gain:.3f}" for r in records])
    row("V_os referred to VREF, one sigma, mV",
        [f"{1e3 * r.offset_at_vref:.2f}" for r in records])
    row("V_os referred to VREF, one sigma, %",
        [f"{pct(r.offset_at_vref, r.mean0):.2f}" for r in records])
    row("parts in range", [f"{r.in_range} of {r.count}" for r in records])
    row("parts the trim refused", [str(r.refused) for r in records])
    row("codes chosen", [f"{r.codes[0]}-{r.codes[1]}" if r.codes else "none" for r in records])
    row("residual after trim, 27 C, 1.8 V, worst, %",
        [f"{r.residual_worst:+.3f}" for r in records])
    row("residual after trim, one sigma, %", [f"{r.residual_sigma:.3f}" for r in records])
    return rows


def transistor_lines():
    def at(pair, unit):
        return f"{pair[0]:g} {unit} ({pair[1]})"
    return [
        f"- supply current at tt: {TRANSISTOR_SUPPLY_UA_TT:g} uA",
        f"- parts in range: {TRANSISTOR_IN_RANGE[0]} of {TRANSISTOR_IN_RANGE[1]}",
        f"- codes chosen: {TRANSISTOR_CODES[0]} to {TRANSISTOR_CODES[1]} over the "
        f"{TRANSISTOR_IN_RANGE[1]} samples (nominal {TRANSISTOR_NOMINAL_CODE})",
        f"- trimmed accuracy, worst of 1.62, 1.8 and 1.98 V: {at(TRANSISTOR_WORST_PCT, '%')}",
        f"- trimmed tempco: worst {at(TRANSISTOR_TEMPCO_WORST, 'ppm/C')}, best "
        f"{TRANSISTOR_TEMPCO_BEST:g} ppm/C; tt nominal {TRANSISTOR_TEMPCO_TT_NOMINAL:g} ppm/C",
        f"- PSRR worst {at(TRANSISTOR_PSRR_WORST, 'dB')}, phase margin worst "
        f"{at(TRANSISTOR_PM_WORST, 'deg')}, supply step worst {at(TRANSISTOR_STEP_WORST, '%')}",
    ]


def tempco_table(records):
    rows = [
        "| figure | " + " | ".join(r.corner for r in records) + " |",
        "|---|" + "---|" * len(records),
    ]

    def row(name, cells):
        rows.append(f"| {name} | " + " | ".join(cells) + " |")

    def split(box):
        return (f"{1e3 * box.box:.3f}: {1e3 * box.curvature:.3f} ({pct(box.curvature, box.box):.0f} %)"
                f" {1e3 * box.slope:+.3f} ({pct(box.slope, box.box):.0f} %)")

    row("sweep supply, V", [f"{r.sweep_vdd:g}" if r.boxes else "-" for r in records])
    row("nominal part, trimmed tempco, ppm/C",
        [f"{r.nominal_box.tc_ppm:.2f}" if r.nominal_box else "not run" for r in records])
    row("nominal part, box: curvature + slope, mV",
        [split(r.nominal_box) if r.nominal_box else "not run" for r in records])
    row("parts swept", [f"{len(r.boxes)} of {r.count}" for r in records])
    row("trimmed tempco, median, ppm/C",
        [f"{statistics.median(b.tc_ppm for _, _, b in r.boxes):.1f}" if r.boxes else "none"
         for r in records])
    row("trimmed tempco, best, ppm/C",
        [f"{min(b.tc_ppm for _, _, b in r.boxes):.1f}" if r.boxes else "none" for r in records])
    row("trimmed tempco, worst, ppm/C (part, code)",
        [f"{r.worst_tc[2].tc_ppm:.1f} ({r.worst_tc[0]}, {r.worst_tc[1]})" if r.boxes else "none"
         for r in records])
    row("worst part, box: curvature + slope, mV",
        [split(r.worst_tc[2]) if r.boxes else "none" for r in records])
    for s in SOURCES:
        cells = []
        for r in records:
            alone = r.worst_by_source.get(s)
            cells.append("none" if alone is None else alone if isinstance(alone, str)
                         else f"{alone[1].tc_ppm:.1f}; {split(alone[1])}")
        row(f"worst part, {SOURCE_NAMES[s]} alone: ppm/C; box: curvature + slope, mV", cells)
    return rows


def source_table(records):
    rows = [
        "| source alone | " + " | ".join(f"{r.corner}, mV (share)" for r in records) + " |",
        "|---|" + "---|" * len(records),
    ]
    for s in SOURCES:
        cells = [f"{1e3 * r.alone[s]:.2f} ({100 * (r.alone[s] / r.sigma0) ** 2:.0f} %)"
                 for r in records]
        rows.append(f"| {SOURCE_NAMES[s]} | " + " | ".join(cells) + " |")
    cells = [f"{100 * sum(r.alone[s] ** 2 for s in SOURCES) / r.sigma0 ** 2:.0f} %" for r in records]
    rows.append("| sum of the shares | " + " | ".join(cells) + " |")
    rows.append("| correlation of the offset's and the mirror's parts (chance) | "
                + " | ".join(f"{r.offset_mirror:+.3f}" for r in records) + " |")
    rows.append("| rms of the part less the sum of its sources alone, uV | "
                + " | ".join(f"{1e6 * r.nonlinear:.1f}" for r in records) + " |")
    return rows


def sigma_table(records):
    rows = [
        "| block run (samples) | figure | " + " | ".join(r.corner for r in records) + " |",
        "|---|---|" + "---|" * len(records),
    ]
    lines = [
        ("amp_offset", "V_os, mV", lambda s: f"{1e3 * s.vos:.3f}"),
        ("mirror", "M2/M1, %", lambda s: f"{100 * s.m2:.3f}"),
        ("mirror", "M3/M1, %", lambda s: f"{100 * s.m3:.3f}"),
        ("mirror", "correlation of M2/M1 and M3/M1",
         lambda s: f"{s.m23 / (s.m2 * s.m3):+.2f}" if s.m2 * s.m3 > 0 else "none"),
        ("mirror", "M5/M1, %", lambda s: f"{100 * s.m5:.3f}"),
        ("mirror", "correlation of M5/M1 with M2/M1 and M3/M1",
         lambda s: f"{s.m25 / (s.m2 * s.m5):+.2f}, {s.m35 / (s.m3 * s.m5):+.2f}"
         if s.m2 * s.m3 * s.m5 > 0 else "none"),
        ("res_ratio", "R2a/R1, ppm", lambda s: f"{1e6 * s.r2a_r1:.0f}"),
        ("res_ratio", "R2b/R2a, ppm", lambda s: f"{1e6 * s.r2b_r2a:.0f}"),
        ("res_ratio", "R3/R2a, ppm", lambda s: f"{1e6 * s.r3_r2a:.0f}"),
        ("pnp8_dveb", "emitter drop, mV", lambda s: f"{1e3 * s.dveb:.4f}"),
        ("pnp8_dveb", "Q3 against Q1 (4/3 of the drop's), mV", lambda s: f"{1e3 * s.veb31:.4f}"),
    ]
    for bench, name, text in lines:
        counts = {r.sigmas.counts.get(bench) for r in records}
        count = "/".join(str(c) for c in sorted(counts))
        rows.append(f"| {bench} ({count}) | {name} | " + " | ".join(text(r.sigmas) for r in records) + " |")
    for bench, name, text in lines:
        if bench == "res_ratio":
            continue
        cells = [text(r.tester.sigmas) if r.tester else "not run" for r in records]
        rows.append(f"| {bench}, 27 C, 1.8 V | {name} | " + " | ".join(cells) + " |")
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m cacheref.records RUNS OUTPUT.md", file=sys.stderr)
        return 2
    runs, output = Path(argv[0]), Path(argv[1])
    failures = []
    try:
        calls = read_calls(runs / "calls.tsv")
    except RecordError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for key, call in calls.items():
        if call["rc"] != 0 and not key.startswith("fault"):
            failures.append(f"`{call['command']}` exited {call['rc']}")

    records = []
    for corner in CORNERS:
        try:
            sig = read_sigmas(runs, corner)
            path = runs / corner / "model_blocks" / "spec" / "model_blocks" / corner / OUTPUT
            low, high = read_blocks(path)
            records.append(run_corner(corner, low, high, sig, sweep=read_sweep(path)))
            r = records[-1]
            r.tester = run_corner(corner, low, high, read_sigmas(runs, corner, tester=True))
            print(f"{corner}: VREF(0) {r.mean0:.5f} V, sigma {pct(r.sigma0, r.mean0):.3f} %, "
                  f"{r.in_range} of {r.count} in range, worst residual {r.residual_worst:+.3f} %",
                  file=sys.stderr)
            for line in tempco_lines(r):
                print(f"{corner}: {line}", file=sys.stderr)
            failures += [f"{corner}: no trimmed curve of {u}" for u in r.unswept[:3]]
            if len(r.boxes) != r.count:
                failures.append(f"{corner}: {len(r.boxes)} of {r.count} parts swept")
        except (RecordError, ModelError, trim.TrimError) as e:
            failures.append(f"{corner}: {e}")
            print(f"error: {corner}: {e}", file=sys.stderr)

    fault, fault_values = {}, {}
    for key in ("fault_design", "fault_patched"):
        call = calls.get(key)
        if call is None:
            fault[key] = "not run"
            failures.append(f"{key}: no call")
            continue
        try:
            values = read_log(Path(call["out"]) / "spec" / "mirror" / "tt" / "run.log",
                              ["m2_ratio", "m3_ratio"])
            fault[key] = f"m2_ratio {values['m2_ratio']:.5f}, m3_ratio {values['m3_ratio']:.5f}"
            fault_values[key] = values["m3_ratio"]
        except RecordError as e:
            fault[key] = f"FAILED (exit {call['rc']}): {e}"
            if key == "fault_design":
                failures.append(f"{key}: {e}")

    # what the model makes of the patched mirror: the tt part with I3 scaled by the patched ratio
    tt = next((r for r in records if r.corner == "tt"), None)
    if tt and "fault_patched" in fault_values and "fault_design" in fault_values:
        scale = fault_values["fault_patched"] / fault_values["fault_design"] - 1
        try:
            fault["model"] = fault_model(*tt.builds, scale)
        except (RecordError, ModelError, trim.TrimError) as e:
            fault["model"] = f"the model fails: {e}"

    text = render(records, calls, fault, failures, runs)
    output.write_text(text)
    print(f"wrote {output}; {len(failures)} failures", file=sys.stderr)
    return 1 if failures else 0


def _git(*args):
    try:
        return subprocess.run(["git", *args], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return ""


def render(records, calls, fault, failures, runs):
    rev = _git("rev-parse", "--short", "HEAD") or "unknown"
    tree = "a clean tree" if not _git("status", "--porcelain") else "a tree with uncommitted changes"
    tempco = tempco_table(records)
    lines = [
        "# Model records",
        "",
        f"Generated by `make model-records` (scripts/model_records.sh and cacheref/records.py) on "
        f"commit {rev}, {tree}. Do not edit by hand. Every figure below is from the Python model "
        "(cacheref/model.py) unless it says transistors.",
        "",
        "## Block mismatch sigmas",
        "",
        f"One sigma of each source from {BLOCK_SAMPLES} fixed-seed mismatch samples of its block run at "
        "each corner. The block runs are at the corner's own process, supply and temperature, "
        "while the model samples below are at the tester's 27 C and 1.8 V. amp_offset and mirror "
        "run schematic blocks, res_ratio and pnp8_dveb the extracted cr_res and cr_pnp8. "
        "A sigma from 20 samples is itself uncertain by about 16 % one sigma. The samples use "
        "the same seeds at every corner, so the corners' sigmas are not independent estimates. "
        "The rows marked 27 C, 1.8 V are the same block runs again at the tester's conditions "
        "(--at temp=27, and vdd=1.8 where the bench has a supply). Q3 against Q1 is not run "
        "apart: the kit draws each pnp's IS and BF alone, so it is 4/3 of the array drop's sigma "
        "and correlated with the drop by -2/3 (Q1 is in both).",
        "",
        *sigma_table(records),
        "",
        "## Model samples",
        "",
        f"{SAMPLES} model samples a corner (seed {SEED}). Each applies its draws to the corner's "
        f"nominal Blocks, built by the model_blocks bench at 27 C and 1.8 V with the tester's meter "
        f"at codes {CODE_LOW} and {CODE_HIGH}, solves VREF at the codes that the product trim "
        "(cacheref/trim.py) asks for, and keeps the code that it picks. The residual is VREF at "
        "that code with the meter off, at 27 C and 1.8 V only.",
        "",
        *corner_table(records),
        "",
        f"Transistors, revision B, for comparison: the {TRANSISTOR_RUN} (extracted cr_pnp8 and "
        "cr_res, the other blocks schematic), over all five corners:",
        "",
        *transistor_lines(),
        "",
        "### Trimmed tempco",
        "",
        "Each part that the trim took, at its code, swept as the trim bench sweeps: -20 to 85 C "
        "in steps of 15 C and 27 C, at the corner's supply, meter off; the box method at "
        "0.600 V over 105 C. The model_blocks bench builds the nominal Blocks at each of those "
        "temperatures (codes 12 and 19, as at 27 C). Each part's draws are applied as drawn at "
        "every temperature, except the emitter voltages (the array's drop and Q3 against Q1), "
        "which scale with the absolute temperature as an IS ratio's VT ln(ratio) does; the "
        "sigmas are the corner's own, as above. The box of a trimmed curve is split into its "
        "curvature, the box of what is left once its least-squares straight line in "
        "temperature is taken off, and its slope, the rest (a little under zero where the "
        "residual's box is the wider). The rows 'alone' trim and sweep the "
        "worst part again with one of its sources drawn and the others nominal.",
        "",
        *tempco,
        "",
        "### Untrimmed spread by source",
        "",
        "VREF at code 0 (27 C, 1.8 V, meter on) with one source drawn alone, on the same draws as "
        "the full samples: one sigma at VREF and its share of the full variance. The sources "
        "add linearly (the last row), so shares that add to more than 100 % come from a chance "
        "correlation of the offset's and the mirror's draws, which are independent by design, "
        "or from the pnp drop's and Q3's, which are correlated by design.",
        "",
        *source_table(records),
        "",
        "### Nominal model part",
        "",
        "| corner | " + " | ".join(f"VREF at code {k}, V" for k in (0, CODE_LOW, CODE_HIGH, 31)) + " |",
        "|---|" + "---|" * 4,
    ]
    for r in records:
        lines.append(f"| {r.corner} | " + " | ".join(f"{r.nominal_vref[k]:.5f}"
                                                    for k in (0, CODE_LOW, CODE_HIGH, 31)) + " |")
    lines += [
        "",
        "## Planted model fault",
        "",
        "tests/faults/mirror_m3_short.patch applied to a copy of the commit (git archive into "
        f"{runs}/fault, patch -p1, make netlist), and the mirror bench at tt beside the design's:",
        "",
        "| netlist | call | figures |",
        "|---|---|---|",
    ]
    for key, name in (("fault_design", "design"), ("fault_patched", "patched copy")):
        call = calls.get(key, {"command": "not run"})
        lines.append(f"| {name} | `{call['command']}` | {fault.get(key, 'not run')} |")
    lines += ["", "The model's tt part with I3 scaled by the patched over the design's m3_ratio: "
              + fault.get("model", "not computed (a mirror run or the tt record is missing)") + "."]
    lines += ["", "## Calls", ""]
    for key, call in calls.items():
        lines.append(f"- `{call['command']}`: exit {call['rc']}")
    lines += ["", "## Failures", ""]
    lines += [f"- {f}" for f in failures] or ["None."]
    for r in records:
        for f in r.failures:
            lines.append(f"- {r.corner}: the trim refused a model part: {f}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
