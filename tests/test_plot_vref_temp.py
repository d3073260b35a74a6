"""The tempco plot's readers: the sweep of a trim log and the reference run's nominal tt log."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("plot_vref_temp", ROOT / "scripts" / "plot_vref_temp.py")
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)

# a trim log: the trim at 1.8 V with the meter, the checks at 27 C, the sweep at 1.62 V
LOG = """\
code 0, 1.8 V, 27 C, meter on: VREF 0.5612345 V
code 14, 1.8 V, 27 C, meter on: VREF 0.6001000 V
code 14, 1.62 V, 27 C, meter off: VREF 0.6000500 V
code 14, 1.8 V, 27 C, meter off: VREF 0.6000900 V
code 14, 1.62 V, -20 C, meter off: VREF 0.5997000 V
code 14, 1.62 V, 85 C, meter off: VREF 0.5994000 V
code 14, 1.62 V, 27 C, meter off: VREF 0.6000500 V
code 0, 1.8 V, 27 C, meter on: VREF 0.5612345 V
"""


def write(folder, text=LOG):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return folder / "command.log"


def test_sweep_keeps_the_last_supply_once_a_temperature(tmp_path):
    log = write(tmp_path / "tt_temp_27")
    # the last point read is at 1.62 V: the 1.8 V check at 27 C is left out, 27 C kept once
    assert plot.sweep(log) == [(-20, 0.5997), (27, 0.60005), (85, 0.5994)]


def test_reference_log_is_the_nominal_tt_part(tmp_path):
    trim = tmp_path / "spec" / "trim"
    nominal = write(trim / "tt_temp_27")
    write(trim / "tt_temp_27_sample_1")
    assert plot.reference_log(tmp_path) == nominal


@pytest.mark.parametrize("folders", [[], ["tt_temp_27_sample_1"], ["tt_temp_27", "tt"]])
def test_reference_log_needs_one_nominal_tt_part(tmp_path, folders):
    for name in folders:
        write(tmp_path / "spec" / "trim" / name)
    with pytest.raises(SystemExit):
        plot.reference_log(tmp_path)
