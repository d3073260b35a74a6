"""The working-state check of benches/working.ctl on forced operating points."""

import re

import pytest

from decks import CASES, run_deck

CASE = CASES / "working_point.sp"


def check(vref, vb, veb, folder):
    deck = CASE.read_text().replace(".param vref_v=0.6 vb_v=0.658 veb_v=0.604", f".param vref_v={vref} vb_v={vb} veb_v={veb}")
    text = run_deck(folder, deck)
    if re.search(r"(?m)^Circuit failed: not the working state", text):
        assert "after the check" not in text, "the run went on past a failed check"
        return False
    if re.search(r"(?m)^working state: VREF", text):
        return True
    raise AssertionError(f"the check printed neither verdict:\n{text}")


def test_working_point_passes(tmp_path):
    assert check(0.6, 0.658, 0.604, tmp_path)


def test_weak_state_fails(tmp_path):
    # A = B = 0.45 V with the pnp nearly off: VREF 0.22 V, nothing across R1
    assert not check(0.22, 0.45, 0.45, tmp_path)


@pytest.mark.parametrize("vref, vb, veb", [
    (0.449, 0.658, 0.604),  # VREF just under 0.45 V, R1 fine
    (0.6, 0.640, 0.604),    # VREF fine, 36 mV across R1
    (0.6, 0.604, 0.658),    # R1 drop of the wrong sign
])
def test_each_condition_alone_fails(vref, vb, veb, tmp_path):
    assert not check(vref, vb, veb, tmp_path)


def test_edges_pass(tmp_path):
    assert check(0.451, 0.645, 0.604, tmp_path)


def test_missing_value_fails(tmp_path):
    deck = CASE.read_text().replace("let ws_r1 = v(b) - v(eb)\n", "")
    text = run_deck(tmp_path, deck)
    assert re.search(r"(?m)^Circuit failed: not the working state", text)
    assert not re.search(r"(?m)^working state:", text)
