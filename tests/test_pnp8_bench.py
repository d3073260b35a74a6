"""The emitter-drop arithmetic of benches/pnp8_measure.ctl on ideal diodes."""

import math
import re

import pytest

from decks import run_case

VT_MV = 1000 * 1.380649e-23 * 300.15 / 1.602176634e-19   # at 27 C


def run(folder, *changes):
    return run_case(folder, "pnp8_known.sp", *changes)


def test_ratio_eight_against_four(tmp_path):
    # the cell side has IS ratio 8, the reference side 4, all at 1 uA
    figures, text = run(tmp_path)
    assert figures["vebq1_mv"] == pytest.approx(VT_MV * math.log(1e-6 / 1e-15 + 1), abs=0.01), text
    assert figures["dveb_mv"] == pytest.approx(VT_MV * math.log(8), abs=0.001), text
    assert figures["dveb_err_uv"] == pytest.approx(1000 * VT_MV * math.log(2), abs=1), text


def test_q3_at_twice_the_current(tmp_path):
    # the cell's Q3 is Q1's twin at 2 uA, the reference's Q3 has twice the IS
    figures, text = run(tmp_path)
    assert figures["dveb13_mv"] == pytest.approx(-VT_MV * math.log(2), abs=0.001), text
    assert figures["dveb13_ref_mv"] == pytest.approx(0, abs=0.001), text
    assert figures["dveb13_err_uv"] == pytest.approx(-1000 * VT_MV * math.log(2), abs=1), text


def test_equal_sides_give_no_error(tmp_path):
    figures, text = run(tmp_path, (".model d4 d is=4e-15", ".model d4 d is=8e-15"),
                        ("dr3 rc 0 d2", "dr3 rc 0 d1"))
    assert figures["dveb_err_uv"] == pytest.approx(0, abs=0.01), text
    assert figures["dveb13_err_uv"] == pytest.approx(0, abs=0.01), text


@pytest.mark.parametrize("device, source", [("dq2 eb 0 d8\n", "ieb 0 eb dc 1u\n"),
                                            ("dq3 ec 0 d1\n", "iec 0 ec dc 2u\n")])
def test_missing_node_fails(tmp_path, device, source):
    # the node of the Q2 group or of Q3 is not in the circuit: no figure, and an error line
    node = device.split()[1]
    figures, text = run(tmp_path, (device, device.replace(f" {node} ", " ex ")),
                        (source, source.replace(f" {node} ", " ex ")))
    assert "dveb_err_uv" not in figures
    assert "dveb13_err_uv" not in figures
    assert re.search(r"(?m)^Error", text), text


@pytest.mark.parametrize("device", ["dq2 eb 0 d8\n", "dq3 ec 0 d1\n"])
def test_emitter_fed_through_nothing_fails(tmp_path, device):
    # the source drives a bare resistor: the drop is far out of range
    node = device.split()[1]
    figures, text = run(tmp_path, (device, f"rq {node} 0 1meg\n"))
    assert "dveb_err_uv" not in figures
    assert "dveb13_err_uv" not in figures
    assert re.search(r"(?m)^Error: emitter drops out of range", text), text
