import math
from pathlib import Path

import pytest

from cacheref import trim
from cacheref.trim import TrimError

CASES = Path(__file__).parent / "cases"
R3FIX = 177                    # LSB: 29 1/2 units of 1/6


def part(scale, rho=trim.RON_LSB, extra=None):
    """A synthetic part: VREF(k) = scale (R3fix + k + rho n_closed(k)), in LSB units."""
    extra = extra or {}
    table = {k: scale * (R3FIX + k + rho * trim.closed_switches(k)) + extra.get(k, 0.0)
             for k in range(32)}
    calls = []

    def measure(k):
        calls.append(k)
        return table[k]
    return table, measure, calls


def scale_for(code, rho=trim.RON_LSB):
    """The scale at which code gives exactly 0.600 V."""
    return 0.600 / (R3FIX + code + rho * trim.closed_switches(code))


def best(table):
    return min(table, key=lambda k: abs(table[k] - 0.600))


def test_closed_switches():
    assert [trim.closed_switches(k) for k in (0, 1, 15, 16, 31)] == [5, 4, 1, 4, 0]


def test_prediction_is_exact_on_a_part_with_ron():
    rho = 0.04
    table, _, _ = part(0.6 / 200, rho)
    for k in range(32):
        assert trim.predict(table[0], table[31], k, rho) == pytest.approx(table[k], abs=1e-12)


def test_closed_switch_adds_ron():
    # 15 -> 16 closes three more switches: the step is s (1 + 3 rho), not s (1 - 3 rho)
    rho, s = 0.04, 0.6 / 200
    table, _, _ = part(s, rho)
    step = trim.predict(table[0], table[31], 16, rho) - trim.predict(table[0], table[31], 15, rho)
    assert step == pytest.approx(s * (1 + 3 * rho), rel=1e-9)


def test_ron_term_changes_the_prediction():
    rho = 0.04
    table, _, _ = part(0.6 / 200, rho)
    plain = trim.predict(table[0], table[31], 16, 0.0)
    assert abs(plain - table[16]) > 1e-4           # 3 closed switches of 4 % LSB each, mispredicted
    assert trim.predict(table[0], table[31], 16, rho) == pytest.approx(table[16], abs=1e-12)


@pytest.mark.parametrize("rho", [0.0115, 0.04])
@pytest.mark.parametrize("right", [0, 1, 7, 13, 15, 16, 17, 24, 30, 31])
def test_known_code(right, rho):
    # 0.3 LSB off the code's exact scale keeps the right code unique; at 0, below keeps it in range
    scale = scale_for(right, rho) * (1 + (-0.3 if right == 0 else 0.3) / 200)
    table, measure, calls = part(scale, rho)
    assert best(table) == right
    r = trim.trim(measure, ron_lsb=rho)
    assert r.code == right
    assert r.in_range
    assert r.measured_vref == table[right]
    assert r.predicted_vref == pytest.approx(table[right], abs=1e-9)
    assert r.step == pytest.approx(scale, rel=1e-9)
    assert calls[:2] == [0, 31]
    assert len(calls) == len(set(calls)) <= 5


def test_code_picked_with_a_wrong_ron_estimate():
    # the part's Ron is four times the design's: the re-measure still finds the code
    rho = 0.046
    for right in (3, 16, 28):
        table, measure, _ = part(scale_for(right, rho), rho)
        assert trim.trim(measure).code == best(table) == right


def test_right_code_zero_and_thirty_one():
    table, measure, _ = part(0.5995 / (R3FIX + 5 * trim.RON_LSB))
    assert table[0] < 0.600 < table[1]
    r = trim.trim(measure)
    assert (r.code, r.in_range) == (0, True)
    table, measure, _ = part(0.5999 / (R3FIX + 31 - 0.5))
    assert table[30] < 0.600 < table[31]
    r = trim.trim(measure)
    assert (r.code, r.in_range) == (31, True)


@pytest.mark.parametrize("vref0, code", [(0.6040, 0), (0.5000, 31)])
def test_out_of_range_reported_with_best_code(vref0, code):
    _, measure, _ = part(vref0 / (R3FIX + 5 * trim.RON_LSB))
    r = trim.trim(measure)
    assert r.in_range is False
    assert r.code == code


def test_in_range_bounds_are_the_measured_ends():
    # 0.600 V exactly at VREF(0) is in range; a hair below it is not
    s = 0.600 / (R3FIX + 5 * trim.RON_LSB)
    _, measure, _ = part(s)
    assert trim.trim(measure).in_range
    _, measure, _ = part(s * 1.0001)
    assert not trim.trim(measure).in_range


def _near_13(offsets):
    scale = scale_for(13)
    table, measure, _ = part(scale, extra={k: v * scale for k, v in offsets.items()})
    return table, measure


def test_keeps_lower_neighbour_when_closer():
    # the line says 13 (exact); the part measures 12 at +0.1 LSB, 13 at +0.4, 14 at +1.6
    table, measure = _near_13({12: 1.1, 13: 0.4, 14: 0.6})
    r = trim.trim(measure)
    assert r.predicted_code == 13
    assert abs(table[12] - 0.6) < abs(table[13] - 0.6) < abs(table[14] - 0.6)
    assert r.code == 12


def test_keeps_upper_neighbour_when_closer():
    table, measure = _near_13({12: -0.6, 13: -0.4, 14: -0.9})
    r = trim.trim(measure)
    assert r.predicted_code == 13
    assert abs(table[14] - 0.6) < abs(table[13] - 0.6) < abs(table[12] - 0.6)
    assert r.code == 14


def test_keeps_predicted_code_when_closest():
    table, measure = _near_13({12: 0.3, 13: 0.1, 14: -0.3})
    assert trim.trim(measure).code == 13


def test_prediction_error_on_the_simulated_table():
    table = trim.read_csv(CASES / "trim_tt.csv")
    r = trim.trim_table(table)
    assert r.code == best(table) == 13
    assert abs(r.pred_err_pct - r.meas_err_pct) < 0.01
    assert r.meas_err_pct == pytest.approx((table[13] - 0.6) / 0.6 * 100)


def _ends(v0, v31):
    def measure(k):
        return {0: v0, 31: v31}.get(k, 0.6)
    return measure


@pytest.mark.parametrize("v0, v31, words", [
    (math.nan, 0.65, "nan"),
    (0.56, math.inf, "inf"),
    (-0.56, 0.65, "negative"),
    (0.44, 0.52, "working state"),
    (0.56, 0.449, "working state"),
    (0.60, 0.60, "not above"),
    (0.65, 0.56, "not above"),
    (0.56, 0.58, "impossible"),
    (0.56, 0.80, "impossible"),
    ("0.5x6", 0.65, "not a number"),
    (None, 0.65, "not a number"),
])
def test_refuses_garbled_ends(v0, v31, words):
    with pytest.raises(TrimError, match=f"(?i){words}"):
        trim.trim(_ends(v0, v31))


def test_refuses_a_neighbour_off_the_line():
    _, measure = _near_13({14: 3.0})
    with pytest.raises(TrimError, match="steps off the line"):
        trim.trim(measure)


def test_refuses_a_neighbour_in_the_weak_state():
    scale = scale_for(13)
    table, _, _ = part(scale)
    table[12] = 0.40
    with pytest.raises(TrimError, match="code 12.*working state"):
        trim.trim(table.__getitem__)


# ---- the command ----------------------------------------------------------------

def run(capsys, name):
    status = trim.main([str(CASES / name)])
    out, err = capsys.readouterr()
    return status, dict(l.split(" = ") for l in out.splitlines()), err


@pytest.mark.parametrize("name", ["trim_tt.csv", "trim_order.csv"])
def test_cli_prints_code_and_residual(capsys, name):
    status, figures, _ = run(capsys, name)
    assert status == 0
    assert figures["code"] == "13"
    assert figures["in_range"] == "1"
    assert float(figures["pred_err_pct"]) == pytest.approx(0.079, abs=0.002)


def test_cli_out_of_range(capsys):
    status, figures, err = run(capsys, "trim_low.csv")
    assert status == 0
    assert (figures["code"], figures["in_range"]) == ("31", "0")
    assert "out of range" in err


@pytest.mark.parametrize("name, words", [
    ("nofile.csv", "cannot read"),
    ("trim_empty.csv", "empty"),
    ("trim_nocol.csv", "no column 'vref'"),
    ("trim_garbled.csv", "line 5: VREF '0.60O482' is not a number"),
    ("trim_fewcodes.csv", "too few codes"),
    ("trim_badcode.csv", "outside 0..31"),
    ("trim_twice.csv", "given twice"),
    ("trim_weak.csv", "working state"),
])
def test_cli_fails_clearly(capsys, name, words):
    status, figures, err = run(capsys, name)
    assert status != 0
    assert figures == {}
    assert err.startswith("error:") and words in err


def test_cli_usage(capsys):
    assert trim.main([]) == 2
    assert "usage" in capsys.readouterr().err
