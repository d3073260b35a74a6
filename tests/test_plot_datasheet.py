"""The datasheet script's readers and measurements on curves with known answers."""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "scripts" / "plot_datasheet.py")
sheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sheet)


def decades(low, high, per_decade=20):
    n = round(per_decade * math.log10(high / low))
    return [low * 10 ** (k / per_decade) for k in range(n + 1)]


# ---- Reading ---------------------------------------------------------------------

def test_reads_known_file():
    c = sheet.read_columns(CASES / "datasheet_psrr_known.txt", ["frequency", "psrr_db"])
    assert c["frequency"] == [1, 10, 100, 1000]
    assert c["psrr_db"] == [80, 60, 40, 20]


@pytest.mark.parametrize("case", [
    "datasheet_missing.txt",        # no such file
    "datasheet_garbled.txt",        # a number with a letter in it
    "datasheet_short_line.txt",     # a line with one field
    "datasheet_nan.txt",            # nan
    "datasheet_no_header.txt",      # no names
    "datasheet_falling_scale.txt",  # frequency falls
])
def test_missing_or_garbled_file_fails(case):
    with pytest.raises(sheet.DataError):
        sheet.read_columns(CASES / case, ["frequency", "psrr_db"])


def test_wrong_column_fails():
    with pytest.raises(sheet.DataError, match="no column vn_uv"):
        sheet.read_columns(CASES / "datasheet_psrr_known.txt", ["frequency", "vn_uv"])


# ---- PSRR ------------------------------------------------------------------------

def test_value_at_frequency_log_interpolated():
    f = [1, 10, 100, 1000]
    v = [80, 60, 40, 20]
    assert sheet.at_frequency(f, v, 100) == pytest.approx(40)
    assert sheet.at_frequency(f, v, 10 ** 2.5) == pytest.approx(30)
    assert sheet.at_frequency(f, v, 2) == pytest.approx(80 - 20 * math.log10(2))


def test_value_outside_sweep_fails():
    with pytest.raises(sheet.DataError):
        sheet.at_frequency([1, 10], [80, 60], 20)


@pytest.mark.parametrize("values, at", [([50, 60, 70, 30], 1), ([70, 60, 50, 30], 1000)])
def test_worst_in_band_either_order(values, at):
    # the 30 dB at 10 kHz lies outside the band
    assert sheet.worst_in_band([1, 100, 1000, 1e4], values, 1, 1e3) == (50, at)


def test_worst_in_band_needs_the_whole_band():
    with pytest.raises(sheet.DataError):
        sheet.worst_in_band([10, 100, 1000], [50, 60, 70], 1, 1e3)
    with pytest.raises(sheet.DataError):
        sheet.worst_in_band([1, 10, 100], [50, 60, 70], 1, 1e3)


# ---- Noise -----------------------------------------------------------------------

def test_white_noise():
    f = decades(1, 1e6)
    assert sheet.rms_noise(f, [2.0] * len(f), 1, 1e6) == pytest.approx(2 * math.sqrt(1e6 - 1), rel=1e-9)
    assert sheet.rms_noise(f, [2.0] * len(f), 10, 1e5) == pytest.approx(2 * math.sqrt(1e5 - 10), rel=1e-9)


def test_flicker_noise():
    f = decades(1, 1e6, per_decade=3)
    density = [math.sqrt(100 / x) for x in f]
    assert sheet.rms_noise(f, density, 10, 1e5) == pytest.approx(math.sqrt(100 * math.log(1e4)), rel=1e-9)


def test_band_edge_between_points():
    # 1/f from 1 to 1000 on decade points, integrated from 3 to 300 Hz
    f = [1, 10, 100, 1000]
    density = [math.sqrt(1 / x) for x in f]
    assert sheet.rms_noise(f, density, 3, 300) == pytest.approx(math.sqrt(math.log(100)), rel=1e-9)


def test_noise_needs_the_band_and_a_positive_density():
    f = decades(10, 1e5)
    with pytest.raises(sheet.DataError):
        sheet.rms_noise(f, [1.0] * len(f), 1, 1e5)
    bad = [1.0] * len(f)
    bad[3] = -1.0
    with pytest.raises(sheet.DataError):
        sheet.rms_noise(f, bad, 10, 1e5)


# ---- Trim table ------------------------------------------------------------------

def test_trim_steps_and_nearest_code():
    vrefs = [0.56 + 0.003 * k for k in range(32)]
    rows = sheet.trim_steps(list(range(32)), vrefs)
    assert rows[0] == (0, 0.56, None)
    assert all(step == pytest.approx(0.003) for _, _, step in rows[1:])
    assert sheet.nearest_code(rows) == 13


def test_trim_step_sign():
    vrefs = [0.56 + 0.003 * k for k in range(32)]
    vrefs[20] -= 0.004
    rows = sheet.trim_steps(list(range(32)), vrefs)
    assert rows[20][2] == pytest.approx(-0.001)
    assert rows[21][2] == pytest.approx(0.007)


@pytest.mark.parametrize("codes", [list(range(31)), list(range(1, 33)), [1, 0] + list(range(2, 32))])
def test_trim_table_needs_every_code_in_order(codes):
    with pytest.raises(sheet.DataError):
        sheet.trim_steps(codes, [0.6] * len(codes))


def test_trim_table_weak_state_fails():
    vrefs = [0.6] * 32
    vrefs[5] = 0.3
    with pytest.raises(sheet.DataError):
        sheet.trim_steps(list(range(32)), vrefs)


# ---- Untrimmed spread from the trim logs -----------------------------------------

def test_spread_known():
    mean, sigma, low, high = sheet.spread([0.55, 0.56, 0.57, 0.58])
    assert mean == pytest.approx(0.565)
    assert sigma == pytest.approx(0.01290994, rel=1e-6)
    assert (low, high) == (0.55, 0.58)


def test_spread_needs_two_samples():
    with pytest.raises(sheet.DataError):
        sheet.spread([0.56])


def test_reads_trim_log():
    untrimmed, code, trimmed = sheet.read_trim_log(CASES / "datasheet_trim_part.log")
    assert untrimmed == 0.56
    assert code == 13
    assert trimmed == [0.5991, 0.5992, 0.5994]


@pytest.mark.parametrize("case", ["datasheet_trim_failed.log", "datasheet_missing.log",
                                  "datasheet_psrr_known.txt"])
def test_failed_or_missing_trim_log_fails(case):
    with pytest.raises(sheet.DataError):
        sheet.read_trim_log(CASES / case)


def test_trim_logs_need_every_sample(tmp_path):
    for n in (1, 2):
        folder = tmp_path / f"tt_temp_27_sample_{n}"
        folder.mkdir()
        (folder / "command.log").write_text((CASES / "datasheet_trim_part.log").read_text())
    assert len(sheet.trim_logs(tmp_path, "tt", samples=2)) == 2
    with pytest.raises(sheet.DataError):
        sheet.trim_logs(tmp_path, "tt", samples=3)


# ---- Runs ------------------------------------------------------------------------

def test_startup_runs_must_all_be_there(tmp_path):
    base = tmp_path / "startup_curve" / "tt" / "spec" / "startup_curve"
    for temp in ("-20.0", "85.0"):
        for ramp in ("1u", "10u"):
            folder = base / f"tt_temp_{temp}_tramp_{ramp}"
            folder.mkdir(parents=True)
            (folder / "startup_curve.txt").write_text(
                " time su_vdd su_vref\n 0 0 0\n 1e-6 1.8 0.6\n")
    with pytest.raises(sheet.DataError, match="1m"):
        sheet.startup_curves(tmp_path, "tt")


def test_runs_with_uncommitted_changes_fail(tmp_path):
    (tmp_path / "runs.md").write_text("Written by scripts/datasheet_runs.sh on commit abc1234, "
                                      "with uncommitted changes.\n")
    with pytest.raises(sheet.DataError):
        sheet.commit_of(tmp_path)
    (tmp_path / "runs.md").write_text("Written by scripts/datasheet_runs.sh on commit abc1234, "
                                      "a clean tree.\n")
    assert sheet.commit_of(tmp_path) == "abc1234"
