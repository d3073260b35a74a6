"""The excursion measurement of benches/supply_step_measure.ctl on waveforms with known answers."""

import re

import pytest

from decks import run_case

CASE = "supply_step_dip.sp"
DIP_THEN_PEAK = "pwl(0 0.6 20u 0.6 25u 0.588 30u 0.6 240u 0.6 245u 0.606 250u 0.6)"


def failed(text):
    return re.search(r"(?m)^(Circuit failed|Error)", text) is not None


# (the VREF waveform, or None for the case as written), step, dip and peak in %
@pytest.mark.parametrize("vref, step, low, high", [
    (None, 2.0, -2.0, 1.0),
    ("pwl(0 0.6 20u 0.6 25u 0.594 30u 0.6 240u 0.6 245u 0.618 250u 0.6)", 3.0, -1.0, 3.0),
], ids=["dip_larger", "peak_larger"])
def test_known_excursions_in_both_orders(vref, step, low, high, tmp_path):
    figures, text = run_case(tmp_path, CASE, *([(DIP_THEN_PEAK, vref)] if vref else []))
    assert not failed(text), text
    assert figures["step_pct"] == pytest.approx(step, abs=0.01)
    assert figures["step_low_pct"] == pytest.approx(low, abs=0.01)
    assert figures["step_high_pct"] == pytest.approx(high, abs=0.01)


def test_in_percent_of_vref_before_the_edge(tmp_path):
    # a 16.5 mV dip on 0.55 V is 3 %
    figures, text = run_case(tmp_path, CASE, (DIP_THEN_PEAK,
                             "pwl(0 0.55 20u 0.55 25u 0.5335 30u 0.55)"), ("dc 0.6", "dc 0.55"))
    assert not failed(text), text
    assert figures["step_pct"] == pytest.approx(3.0, abs=0.01)


def test_outside_the_window_is_left_out(tmp_path):
    # a 5 % peak 10 us after the window ends
    figures, text = run_case(tmp_path, CASE, (DIP_THEN_PEAK, DIP_THEN_PEAK[:-1] + " 870u 0.6 872u 0.63 874u 0.6)"),
                             ("tran 0.1u 862u", "tran 0.1u 880u"))
    assert not failed(text), text
    assert figures["step_pct"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("changes", [
    # VREF still moving before the first edge
    [(DIP_THEN_PEAK, "pwl(0 0.6 10u 0.6 15u 0.603 20u 0.6 25u 0.588 30u 0.6)")],
    # the transient stops before the window ends
    [("tran 0.1u 862u", "tran 0.1u 800u")],
    # no VREF waveform
    [("let ss_vref = v(vref)", "let ss_vref = v(vref_missing)")],
    # no DC point
    [("set ss_vop = $&ws_vref", "")],
    # no first edge
    [("vt1 t1_node 0 20u", "vt1 t1_node 0 0")],
], ids=["unsettled", "short", "no_vref", "no_dc_point", "no_first_edge"])
def test_missing_or_garbled_fails(changes, tmp_path):
    figures, text = run_case(tmp_path, CASE, *changes)
    assert "step_pct" not in figures, text
