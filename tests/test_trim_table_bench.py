"""The trim table's reading of one code (benches/trim_table_point.ctl) on known waveforms."""

import re

import pytest

from decks import CASES, run_deck



def run(case, folder):
    text = run_deck(folder, (CASES / case).read_text(), timeout=120)
    found = re.findall(r"(?m)^trim_point_uv = (\S+)", text)
    failed = re.search(r"(?m)^Circuit failed: code 7:", text) is not None
    return found, failed, text


def test_settled_code_keeps_every_digit(tmp_path):
    found, failed, text = run("trim_point_settled.sp", tmp_path)
    assert not failed, text
    assert len(found) == 1, text
    # 765.43 uV over 0.598 V: six digits would give 765
    assert float(found[0]) == pytest.approx(765.43, abs=0.01)


@pytest.mark.parametrize("case", [
    "trim_point_moving.sp",    # 20 uV after 300 us
    "trim_point_weak.sp",      # hangs at 0.3 V
    "trim_point_no_r1.sp",     # 10 mV across R1
    "trim_point_short.sp",     # stops at 350 us
    "trim_point_no_vref.sp",   # VREF waveform missing
])
def test_unsettled_or_garbled_fails(case, tmp_path):
    found, failed, text = run(case, tmp_path)
    assert failed, text
    assert not found, text
