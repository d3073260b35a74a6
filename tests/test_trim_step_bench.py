"""The trim step's arithmetic (benches/trim_step_measure.ctl) on typed-in VREFs."""

import re

import pytest

from decks import run_case

CASE = "trim_step_known.sp"


def test_known_step_and_code(tmp_path):
    figures, text = run_case(tmp_path, CASE)
    # (0.6486 - 0.5529) / 31 = 3.0871 mV; 0.6 V lies 15.26 steps above code 0
    assert figures["nominal_code"] == 15, text
    assert figures["trim_step_pct"] == pytest.approx(100 * 0.0957 / 31 / 0.5992, rel=1e-4)
    assert "picked code 15" in text


def test_half_step_rounds_up(tmp_path):
    # 0.6 V 15.6 steps above code 0
    v0 = 0.6 - 15.6 * 0.0957 / 31
    figures, text = run_case(tmp_path, CASE, ("let ts_v0 = 0.5529", f"let ts_v0 = {v0}"),
                             ("let ts_v31 = 0.6486", f"let ts_v31 = {v0 + 0.0957}"),
                             ("let ts_vnom = 0.5992", "let ts_vnom = 0.6012"))
    assert figures["nominal_code"] == 16, text


@pytest.mark.parametrize("changes, says", [
    ((("let ts_v0 = 0.5529", "let ts_v0 = 0.6486"), ("let ts_v31 = 0.6486", "let ts_v31 = 0.5529")),
     "no trim step"),                                             # end codes swapped
    ((("let ts_v31 = 0.6486", "let ts_v31 = 0"),), "no trim step"),   # code 31 missing
    ((("let ts_v0 = 0.5529", "let ts_v0 = 0.62"), ("let ts_v31 = 0.6486", "let ts_v31 = 0.7157")),
     "outside 0-31"),                                             # whole range above 0.6 V
    ((("let ts_vnom = 0.5992", "let ts_vnom = 0.62"),), "the end codes' line gives"),  # off the line
])
def test_garbled_input_fails(tmp_path, changes, says):
    figures, text = run_case(tmp_path, CASE, *changes)
    assert "trim_step_pct" not in figures, text
    assert re.search(rf"(?m)^Circuit failed: .*{re.escape(says)}", text), text
