"""Production trim of VREF at 27 C: code k = TRIM4..TRIM0 sets R3.

R3(k) = R3fix + k LSB + Ron n_closed(k), n_closed(k) = 5 - popcount(k):
a closed switch (bit low) shorts its segment but leaves its Ron in R3. So

    VREF(k) = VREF(0) + s (k - rho popcount(k)),   s = I LSB, rho = Ron / LSB,

and VREF(31) - VREF(0) = s (31 - 5 rho) gives the step from the two end codes.
"""

import csv
import math
import sys
from dataclasses import dataclass, field

TARGET = 0.600                 # V
CODES = 32
BITS = 5
RON_LSB = 0.0085               # Ron / LSB: 38 Ohm / 4.45 kOhm (LSB 1/6 unit); revision A's
                               # 0.0115 (LSB 1/8 unit) came from a code sweep at tt, 27 C
VMIN = 0.45                    # below it the core is not in its working state (benches/working.ctl)
SPAN_NOMINAL = 31 / 177        # (VREF(31) - VREF(0)) / VREF(0): 31 LSB over R3fix = 177 LSB
SPAN_FACTOR = 2.0              # a span off by more than this is a garbled measurement
AGREE_STEPS = 2.0              # re-measured codes within this many steps of the prediction


class TrimError(ValueError):
    pass


def closed_switches(code):
    return BITS - bin(code).count("1")


def predict(v0, v31, code, ron_lsb=RON_LSB):
    """VREF at code from the two end codes and the Ron term."""
    step = (v31 - v0) / (CODES - 1 - BITS * ron_lsb)
    return v0 + step * (code - ron_lsb * (BITS - closed_switches(code)))


def err_pct(vref, target=TARGET):
    return (vref - target) / target * 100


@dataclass
class TrimResult:
    code: int
    in_range: bool
    predicted_code: int
    predicted_vref: float      # at code
    measured_vref: float       # at code
    step: float                # V per LSB
    measured: dict = field(default_factory=dict)
    target: float = TARGET

    @property
    def pred_err_pct(self):
        return err_pct(self.predicted_vref, self.target)

    @property
    def meas_err_pct(self):
        return err_pct(self.measured_vref, self.target)


def _checked(code, vref):
    try:
        v = float(vref)
    except (TypeError, ValueError):
        raise TrimError(f"code {code}: VREF {vref!r} is not a number") from None
    if not math.isfinite(v):
        raise TrimError(f"code {code}: VREF is {v}")
    if v < 0:
        raise TrimError(f"code {code}: VREF {v:.6g} V is negative")
    if v < VMIN:
        raise TrimError(f"code {code}: VREF {v:.6g} V is below {VMIN} V: not the working state")
    return v


def trim(measure, target=TARGET, ron_lsb=RON_LSB):
    """Trim one part; measure(code) returns VREF in volts at 27 C."""
    measured = {}

    def at(code):
        if code not in measured:
            measured[code] = _checked(code, measure(code))
        return measured[code]

    v0, v31 = at(0), at(CODES - 1)
    if v31 <= v0:
        raise TrimError(f"VREF(31) = {v31:.6g} V is not above VREF(0) = {v0:.6g} V")
    span = (v31 - v0) / v0
    if not SPAN_NOMINAL / SPAN_FACTOR <= span <= SPAN_NOMINAL * SPAN_FACTOR:
        raise TrimError(f"trim span {100 * span:.3g} % of VREF(0) is impossible "
                        f"(design {100 * SPAN_NOMINAL:.3g} %)")
    step = (v31 - v0) / (CODES - 1 - BITS * ron_lsb)
    in_range = v0 <= target <= v31

    def line(code):
        return predict(v0, v31, code, ron_lsb)

    guess = min(range(CODES), key=lambda c: abs(line(c) - target))
    near = [c for c in (guess - 1, guess, guess + 1) if 0 <= c < CODES]
    for c in near:
        if abs(at(c) - line(c)) > AGREE_STEPS * step:
            raise TrimError(f"code {c}: VREF {at(c):.6g} V is {abs(at(c) - line(c)) / step:.2g} "
                            f"steps off the line through codes 0 and 31")
    code = min(near, key=lambda c: (abs(at(c) - target), c != guess, c))
    return TrimResult(code=code, in_range=in_range, predicted_code=guess,
                      predicted_vref=line(code), measured_vref=at(code), step=step,
                      measured=dict(measured), target=target)


def read_csv(path):
    """Measurements (code, vref) from a CSV with a header row naming both columns."""
    try:
        with open(path, newline="") as f:
            reader = csv.reader(f)
            rows = [(reader.line_num, r) for r in reader
                    if r and not r[0].lstrip().startswith("#")]
    except OSError as e:
        raise TrimError(f"cannot read {path}: {e.strerror}") from None
    if not rows:
        raise TrimError(f"{path}: empty")
    head = [h.strip().lower() for h in rows[0][1]]
    for name in ("code", "vref"):
        if name not in head:
            raise TrimError(f"{path}: no column '{name}' in header {rows[0][1]}")
    ic, iv = head.index("code"), head.index("vref")
    table = {}
    for n, row in rows[1:]:
        if len(row) <= max(ic, iv):
            raise TrimError(f"{path}, line {n}: too few fields")
        text_c, text_v = row[ic].strip(), row[iv].strip()
        try:
            code = int(text_c)
        except ValueError:
            raise TrimError(f"{path}, line {n}: code {text_c!r} is not an integer") from None
        if not 0 <= code < CODES:
            raise TrimError(f"{path}, line {n}: code {code} is outside 0..{CODES - 1}")
        try:
            vref = float(text_v)
        except ValueError:
            raise TrimError(f"{path}, line {n}: VREF {text_v!r} is not a number") from None
        if code in table and table[code] != vref:
            raise TrimError(f"{path}, line {n}: code {code} given twice with different VREF")
        table[code] = vref
    return table


def trim_table(table, path="measurements"):
    def measure(code):
        if code not in table:
            raise TrimError(f"{path}: too few codes: the procedure needs code {code} "
                            f"(given {sorted(table)})")
        return table[code]
    return trim(measure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m cacheref.trim FILE.csv", file=sys.stderr)
        return 2
    try:
        result = trim_table(read_csv(argv[0]), argv[0])
    except TrimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    print(f"in_range = {int(result.in_range)}")
    print(f"pred_err_pct = {result.pred_err_pct:.4f}")
    print(f"meas_err_pct = {result.meas_err_pct:.4f}")
    if not result.in_range:
        print(f"out of range: {TARGET} V lies outside VREF(0) .. VREF(31)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
