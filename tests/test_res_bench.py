"""The ratio arithmetic of benches/res_ratio_measure.ctl on ideal resistors."""

import re

import pytest

from decks import CASES, run_deck

CASE = CASES / "res_known.sp"
NOMINAL = {"r1": 6, "r2a": 62.5, "r2b": 62.5, "r4a": 21, "r4b": 21, "r3": 29.5,
           "rs4": 8 / 3, "rs3": 4 / 3, "rs2": 2 / 3, "rs1": 1 / 3, "rs0": 1 / 6}
FIGURES = ["r2_r1_err_ppm", "r2b_r2a_err_ppm", "r3_r2_err_ppm", "r4_r2_err_ppm", "r4b_r4a_err_ppm",
           "seg_err_ppm", "ratio_err_ppm"]
CHAIN = 29.5 + 31 / 6   # R3 and every segment, in units
R3_NOMINAL = 29.5 + 15 / 6   # R3 at code 15, the unit of the segment errors


def run(folder, change=None, drop=(), rename=None, swap=None):
    deck = CASE.read_text()
    values = dict(NOMINAL, **(change or {}))
    deck = deck.replace(".param " + " ".join(f"{k}={v!r}" for k, v in NOMINAL.items()),
                        ".param " + " ".join(f"{k}={v!r}" for k, v in values.items()))
    assert all(f"{k}={v!r}" in deck for k, v in values.items())
    for line in drop:
        assert line in deck
        deck = deck.replace(line, "")
    if rename:
        deck = deck.replace(f" {rename[0]} ", f" {rename[1]} ")
    if swap:
        assert swap[0] in deck
        deck = deck.replace(swap[0], swap[1])
    text = run_deck(folder, deck)
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+_ppm) = (\S+)", text)}
    return found, text


def test_exact_counts_give_no_error(tmp_path):
    found, _ = run(tmp_path)
    assert set(found) == set(FIGURES)
    for name in FIGURES:
        assert found[name] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("change, name, ppm", [
    ({"r1": 6 * (1 - 200e-6)}, "r2_r1_err_ppm", 1 / (1 - 200e-6) * 1e6 - 1e6),   # R1 low: R2/R1 high
    ({"r2b": 62.5 * (1 - 300e-6)}, "r2b_r2a_err_ppm", -300),
    ({"r3": 29.5 + CHAIN * 150e-6}, "r3_r2_err_ppm", 150),
    ({"r2a": 62.5 * (1 + 100e-6)}, "r3_r2_err_ppm", 1 / (1 + 100e-6) * 1e6 - 1e6),    # R2a is the unit
    ({"r4a": 21 * (1 + 200e-6)}, "r4_r2_err_ppm", 200),
    ({"r4a": 21 * (1 + 200e-6)}, "r4b_r4a_err_ppm", 1 / (1 + 200e-6) * 1e6 - 1e6),  # R4a is R4b's unit
    ({"r4b": 21 * (1 - 150e-6)}, "r4b_r4a_err_ppm", -150),
    ({"r4b": 21 * (1 - 150e-6)}, "r4_r2_err_ppm", 0),
    ({"r2a": 62.5 * (1 + 100e-6)}, "r4_r2_err_ppm", 1 / (1 + 100e-6) * 1e6 - 1e6),
])
def test_known_ratio_errors(tmp_path, change, name, ppm):
    found, _ = run(tmp_path, change)
    assert found[name] == pytest.approx(ppm, abs=0.01)


@pytest.mark.parametrize("segment", ["rs4", "rs3", "rs2", "rs1", "rs0"])
def test_segment_error_in_ppm_of_nominal_r3(tmp_path, segment):
    # 0.001 unit too low is 31.3 ppm of the 32 units of nominal R3, whichever segment
    found, _ = run(tmp_path, {segment: NOMINAL[segment] - 0.001})
    assert found["seg_err_ppm"] == pytest.approx(0.001 / R3_NOMINAL * 1e6, abs=0.01)
    assert found["r3_r2_err_ppm"] == pytest.approx(-0.001 / CHAIN * 1e6, abs=0.01)


@pytest.mark.parametrize("change, worst", [
    ({"r2b": 62.5 * (1 - 300e-6), "rs4": 8 / 3 + 0.001}, 300),    # a ratio worst, a segment second
    ({"r2b": 62.5 * (1 + 20e-6), "rs0": 1 / 6 + 0.002}, 0.002 / R3_NOMINAL * 1e6),  # a segment worst
    ({"r1": 6 * (1 + 500e-6), "r2b": 62.5 * (1 + 100e-6)}, 1e6 - 1 / (1 + 500e-6) * 1e6),  # a negative error worst
    ({"r4b": 21 * (1 - 400e-6), "r2b": 62.5 * (1 + 100e-6)}, 400),  # R4b/R4a worst
    ({"r4a": 21 * (1 + 50e-6), "r4b": 21 * (1 + 50e-6), "rs0": 1 / 6 + 0.001}, 50),  # R4/R2 worst
])
def test_worst_in_both_orders(tmp_path, change, worst):
    found, _ = run(tmp_path, change)
    assert found["ratio_err_ppm"] == pytest.approx(worst, abs=0.05)


@pytest.mark.parametrize("drop, says", [
    (["r1 b eb {r1*26.7k}\n"], "carries no current"),                              # R1 open
    (["rs3 s3 s2 {rs3*26.7k}\n", "rs2 s2 s1 {rs2*26.7k}\n"], "carries no current"),  # chain open at S2
    (["r4a a c {r4a*26.7k}\n"], "carries no current"),                             # R4a open
    (["r4b b c {r4b*26.7k}\n"], "carries no current"),                             # R4b open
])
def test_open_resistor_fails(tmp_path, drop, says):
    found, text = run(tmp_path, drop=drop)
    assert found == {}
    assert re.search(rf"(?m)^Error: a resistor of cr_res {says}", text)


def test_missing_node_fails(tmp_path):
    # the chain still conducts, but there is no node S2 to measure its drops at
    found, text = run(tmp_path, rename=("s2", "s2x"))
    assert "s2x" in (tmp_path / "deck.sp").read_text()
    assert found == {}
    assert re.search(r"(?m)^Error: a resistor of cr_res drops no voltage", text)


def test_sweep_of_other_length_fails(tmp_path):
    # three points in place of two: the measurement would read R4 from the wrong point
    found, text = run(tmp_path, swap=("dc vc 0.65 0.67 0.02", "dc vc 0.65 0.67 0.01"))
    assert found == {}
    assert re.search(r"(?m)^Error: the sweep of C has 3 points, not 2", text), text
