"""The settling measurement of benches/startup_measure.ctl on waveforms with known answers."""

import re

import pytest

from decks import CASES, run_deck



def run(case, folder):
    text = run_deck(folder, (CASES / case).read_text(), timeout=120)
    found = re.findall(r"(?m)^settle_us = (\S+)", text)
    over = re.findall(r"(?m)^overshoot_pct = (\S+)", text)
    failed = re.search(r"(?m)^Circuit failed: no settled start-up", text) is not None
    return found, failed, text, over


# VDD crosses 1.62 V at 9.0 us in every case; the band is 0.594-0.606 V
@pytest.mark.parametrize("case, settle", [
    ("startup_overshoot.sp", 69.4 - 9.0),    # upper edge crossed last
    ("startup_undershoot.sp", 98.8 - 9.0),   # lower edge last; the upper one at 40.9 us
    ("startup_early.sp", 0.0),               # settled before VDD reached 1.62 V
    ("startup_dip.sp", 69.6 - 9.0),          # lower edge last, after a small peak
    ("startup_early_peak.sp", 0.0),          # peaked and settled before VDD reached 1.62 V
])
def test_known_settle_time(case, settle, tmp_path):
    found, failed, text, over = run(case, tmp_path)
    assert not failed, text
    assert len(found) == 1, text
    assert float(found[0]) == pytest.approx(settle, abs=0.15)


@pytest.mark.parametrize("case", [
    "startup_weak.sp",         # hangs at 0.3 V, nothing across R1
    "startup_slow.sp",         # tail cut off 1.3 % low
    "startup_low_supply.sp",   # VDD stops at 1.5 V
    "startup_no_final.sp",     # no DC point, so no final value
    "startup_no_vref.sp",      # VREF waveform missing
])
def test_unsettled_or_garbled_fails(case, tmp_path):
    found, failed, text, over = run(case, tmp_path)
    assert failed, text
    assert not found, text


# VREF's highest point once VDD is in range (9 us), against the final 0.600 V
@pytest.mark.parametrize("case, overshoot", [
    ("startup_overshoot.sp", 100 * 0.1 / 0.6),   # 0.7 V from 20 to 60 us
    ("startup_undershoot.sp", 100 * 0.1 / 0.6),  # the same peak, then a dip that must not count
    ("startup_dip.sp", 5.0),                     # +5 % peak, -25 % dip: the peak, not the larger dip
    ("startup_early.sp", 0.0),                   # never above the final value
    ("startup_early_peak.sp", 0.0),              # 0.9 V only before VDD is in range
])
def test_known_overshoot(case, overshoot, tmp_path):
    found, failed, text, over = run(case, tmp_path)
    assert not failed, text
    assert len(over) == 1, text
    assert float(over[0]) == pytest.approx(overshoot, abs=0.05)


@pytest.mark.parametrize("case", ["startup_weak.sp", "startup_no_vref.sp"])
def test_no_overshoot_without_settling(case, tmp_path):
    found, failed, text, over = run(case, tmp_path)
    assert failed and not over, text
