"""Known-answer tests of the loop and PSRR measurements (benches/*_measure.ctl)."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_case(name):
    result = subprocess.run(
        ["ngspice", "-b", name], cwd=CASES, capture_output=True, text=True, timeout=120
    )
    log = result.stdout + result.stderr
    figures = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}
    errors = [line for line in log.splitlines() if line.startswith("Error")]
    return figures, errors


def crossing(gain, poles_hz):
    """Unity-gain frequency (Hz) and phase (deg) of gain / prod(1 + jf/p), by bisection."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain
        for pole in poles_hz:
            magnitude /= math.hypot(1.0, middle / pole)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    phase = -math.degrees(sum(math.atan(low / pole) for pole in poles_hz))
    return low, phase


@pytest.mark.parametrize(
    "case, poles_hz",
    [
        ("loop_two_pole.sp", [1e3, 100e3]),
        ("loop_wide_margin.sp", [1e3, 10e6]),
        ("loop_unstable.sp", [1e3, 30e3, 100e3]),
    ],
)
def test_loop_margin_known_answer(case, poles_hz):
    figures, errors = run_case(case)
    assert not errors
    ugb_hz, phase = crossing(990, poles_hz)
    assert figures["ugb_khz"] == pytest.approx(ugb_hz / 1e3, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(180 + phase, abs=0.3)
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(990), abs=0.05)


def test_loop_two_pole_by_hand():
    figures, _ = run_case("loop_two_pole.sp")
    assert figures["ugb_khz"] == pytest.approx(306.9, abs=0.5)
    assert figures["pm_deg"] == pytest.approx(18.2, abs=0.1)


@pytest.mark.parametrize(
    "case, message",
    [
        ("loop_low_gain.sp", "no unity-gain crossing"),
        ("loop_high_gain.sp", "no unity-gain crossing"),
        ("loop_positive.sp", "not negative feedback"),
        ("loop_no_probe.sp", "no loop gain"),
    ],
)
def test_loop_without_margin_fails(case, message):
    figures, errors = run_case(case)
    assert "pm_deg" not in figures
    assert "ugb_khz" not in figures
    assert any(message in line for line in errors)


@pytest.mark.parametrize(
    "case, worst_db, worst_hz",
    [
        # 0.01 through a 3 Hz pole: worst at 1 Hz, and worse still below the band
        ("psrr_worst_low.sp", 40 + 10 * math.log10(1 + 1 / 9), 1.0),
        # a 30 kHz high-pass: worst at 1 kHz, and worse still above the band
        ("psrr_worst_high.sp", 20 * math.log10(30) + 10 * math.log10(1 + 1 / 900), 1e3),
    ],
)
def test_psrr_worst_in_band(case, worst_db, worst_hz):
    figures, errors = run_case(case)
    assert not errors
    assert figures["psrr_min_db"] == pytest.approx(worst_db, abs=0.01)
    assert figures["psrr_worst_hz"] == pytest.approx(worst_hz, rel=1e-6)


@pytest.mark.parametrize(
    "case, message",
    [
        ("psrr_short_sweep.sp", "does not cover"),
        ("psrr_no_output.sp", "no usable supply gain"),
    ],
)
def test_psrr_without_band_fails(case, message):
    figures, errors = run_case(case)
    assert "psrr_min_db" not in figures
    assert any(message in line for line in errors)
