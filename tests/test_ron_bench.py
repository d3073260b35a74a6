"""The on-resistance arithmetic of benches/ron_measure.ctl on ideal resistors."""

import re

import pytest

from decks import CASES, run_deck

CASE = CASES / "ron_known.sp"


def run(folder, values=None, drop=None):
    deck = CASE.read_text()
    if values:
        deck = deck.replace(".param r4=20 r3=35 r2=25 r1=30 r0=22", ".param " + " ".join(f"r{k}={v}" for k, v in values.items()))
    if drop:
        deck = deck.replace(drop, "")
    text = run_deck(folder, deck)
    found = re.search(r"(?m)^ron_max_ohm = (\S+)", text)
    return (float(found[1]) if found else None), text


def test_worst_switch_in_the_middle(tmp_path):
    value, _ = run(tmp_path)
    assert value == pytest.approx(35, abs=0.01)


@pytest.mark.parametrize("values, worst", [
    ({4: 50, 3: 20, 2: 21, 1: 22, 0: 23}, 50),   # worst first
    ({4: 20, 3: 21, 2: 22, 1: 23, 0: 50}, 50),   # worst last, the switch to VSS
])
def test_worst_in_both_orders(tmp_path, values, worst):
    value, _ = run(tmp_path, values)
    assert value == pytest.approx(worst, abs=0.01)


def test_missing_switch_fails(tmp_path):
    # no current through switch 2: its drop is zero, so no resistance was measured
    value, text = run(tmp_path, drop="it2 0 a2 dc 10u\n")
    assert value is None
    assert re.search(r"(?m)^Error: switch resistance not measured", text)
