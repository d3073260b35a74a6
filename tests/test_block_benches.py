"""The arithmetic of benches/crossing.ctl and benches/mirror_measure.ctl on ideal parts."""

import re

import pytest

from decks import run_case as run


def test_crossing_known_answer(tmp_path):
    figures, text = run(tmp_path, "crossing_known.sp")
    assert figures["cross_mv"] == pytest.approx(100, abs=1e-6), text


def test_crossing_falling_sweep(tmp_path):
    figures, text = run(tmp_path, "crossing_known.sp", ("let sweep_y = -i(vsw) - 1u", "let sweep_y = i(vsw) + 1u"))
    assert figures["cross_mv"] == pytest.approx(100, abs=1e-6), text


@pytest.mark.parametrize("change", [
    ("let sweep_y = -i(vsw) - 1u", "let sweep_y = -i(vsw) - 9u"),                     # never crosses
    ("let sweep_y = -i(vsw) - 1u", "let sweep_y = (-i(vsw) - 1u)*(-i(vsw) - 2u)"),   # twice
])
def test_crossing_refuses(tmp_path, change):
    figures, text = run(tmp_path, "crossing_known.sp", change)
    assert re.search(r"(?m)^Error: the sweep crosses zero", text), text


def test_mirror_known_answer(tmp_path):
    figures, text = run(tmp_path, "mirror_known.sp")
    assert figures["m2_ratio"] == pytest.approx(1.002, abs=1e-9), text
    assert figures["m3_ratio"] == pytest.approx(0.999, abs=1e-9), text
    assert figures["m5_ratio"] == pytest.approx(0.997, abs=1e-9), text
    # M3 at 1.000 with its VSD 0.1 V up, 0.998 with it 0.1 V down: +1 % per volt
    assert figures["m3_slope_pct_v"] == pytest.approx(1.0, abs=1e-9), text


def test_mirror_slope_sign(tmp_path):
    figures, text = run(tmp_path, "mirror_known.sp", ("let i3_low = 1.0u", "let i3_low = 0.996u"))
    assert figures["m3_slope_pct_v"] == pytest.approx(-1.0, abs=1e-9), text


@pytest.mark.parametrize("change", [
    ("let i2 = 1.002u\n", ""),                 # missing branch
    ("let i3 = 0.999u", "let i3 = 0"),         # dead branch
    ("let i5 = 0.997u\n", ""),                 # no M5
    ("let i5 = 0.997u", "let i5 = -0.997u"),   # M5 the wrong way
])
def test_mirror_refuses(tmp_path, change):
    figures, text = run(tmp_path, "mirror_known.sp", change)
    assert not {"m2_ratio", "m3_ratio", "m5_ratio"} & set(figures)
    assert re.search(r"(?m)^Error", text), text
