import math
from pathlib import Path

import pytest

from cacheref import trimbench as tb
from cacheref.ngspice import NgspiceError, session
from cacheref.trimbench import BenchError

CASES = Path(__file__).parent / "cases"


# ---- figures ----------------------------------------------------------------------

def test_box_known_answer():
    # 6.3 mV over 105 C on 0.600 V is 100 ppm/C
    assert tb.box_ppm([0.6, 0.6063]) == pytest.approx(100.0)
    assert tb.box_ppm([0.6030, 0.6001, 0.6063, 0.6000]) == pytest.approx(100.0)


def test_box_either_order():
    assert tb.box_ppm([0.6063, 0.6031, 0.6]) == tb.box_ppm([0.6, 0.6031, 0.6063])


def test_box_divides_by_the_reference_and_span():
    assert tb.box_ppm([0.6, 0.6063], ref=1.2) == pytest.approx(50.0)
    assert tb.box_ppm([0.6, 0.6063], span=52.5) == pytest.approx(200.0)


@pytest.mark.parametrize("values", [[], [0.6], [0.6, math.nan], [0.6, math.inf], [0.6, "0.61"],
                                    [0.6, None]])
def test_box_refuses_garbled(values):
    with pytest.raises(BenchError):
        tb.box_ppm(values)


@pytest.mark.parametrize("values", [[0.6012, 0.5994, 0.6003], [0.6003, 0.5994, 0.6012]])
def test_worst_error_high_side(values):
    assert tb.worst_err_pct(values) == pytest.approx(0.2)


@pytest.mark.parametrize("values", [[0.6006, 0.5988], [0.5988, 0.6006]])
def test_worst_error_low_side(values):
    assert tb.worst_err_pct(values) == pytest.approx(0.2)


@pytest.mark.parametrize("values", [[], [0.6, math.nan], [None]])
def test_worst_error_refuses_garbled(values):
    with pytest.raises(BenchError):
        tb.worst_err_pct(values)


def ramp_run(final=0.6, r1=0.05, move=0.0, n=401):
    times = [i * 1e-6 for i in range(n)]
    vref = [final + move * (t - times[-1]) / 1e-4 for t in times]
    veb = [0.6] * n
    vb = [0.6 + r1] * n
    return times, vref, vb, veb


def test_end_state_settled():
    assert tb.end_state(*ramp_run()) == pytest.approx(0.6)


@pytest.mark.parametrize("kwargs, words", [
    ({"move": 1e-4}, "still moves"),
    ({"final": 0.44}, "working state"),
    ({"r1": 0.03}, "working state"),
    ({"n": 200}, "ends before"),
])
def test_end_state_fails(kwargs, words):
    with pytest.raises(BenchError, match=words):
        tb.end_state(*ramp_run(**kwargs))


def test_end_state_refuses_garbled_vectors():
    times, vref, vb, veb = ramp_run()
    with pytest.raises(BenchError):
        tb.end_state(times, vref[:-1], vb, veb)
    vref[-1] = math.nan
    with pytest.raises(BenchError):
        tb.end_state(times, vref, vb, veb)
    with pytest.raises(BenchError):
        tb.end_state([], [], [], [])


# ---- the command without signoff ---------------------------------------------------

def test_bench_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert tb.main() == 1
    out, err = capsys.readouterr()
    assert " = " not in out
    assert "SIGNOFF_HEADER is not set" in err


def test_bench_refuses_another_trim_temperature(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "c.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert tb.main() == 1
    assert "trim is at 27 C" in capsys.readouterr().err


def test_bench_refuses_a_netlist_without_the_cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt cr_pnp8 EA EB VSS\n.ends\n.subckt cr_res A B\n.ends\n")
    with pytest.raises(BenchError, match="cr_trim, cr_mirror, cr_amp, cr_startup"):
        tb._netlist(path)


def test_deck_holds_its_parts():
    deck = tb.DECK.format(header="/h.spice", netlist="/c.spice", root="/r")
    assert ".include /h.spice\n.include /c.spice\n.include /r/spice/cacheref.spice" in deck
    assert "pwl(0 0 10u {vdd})" in deck and "cload vref 0 2p" in deck
    assert "rmeter vref 0 {meter > 0.5 ? 5e9 : 1e18}" in deck
    assert "imeter vref 0 {meter * 0.1n}" in deck
    assert ".include /r/benches/trim_pins.inc" in deck


# ---- the libngspice wrapper on an ideal deck ----------------------------------------

@pytest.fixture(scope="module")
def ng(tmp_path_factory):
    init = tmp_path_factory.mktemp("init") / ".spiceinit"
    init.write_text("* test init\nset num_threads=1\nset cacheref_probe=7\n")
    ng = session()
    ng.init_file(init)
    ng.command(f"source {CASES / 'trim_rc.sp'}")
    return ng


def test_wrapper_reads_the_init_lines(ng):
    assert ng.variable("num_threads") == "1"
    assert ng.variable("cacheref_probe") == "7"
    assert ng.variable("cacheref_unset") is None


def test_wrapper_divider_follows_alterparam(ng):
    ng.command("alterparam rb=1k")
    ng.command("reset")
    ng.command("op")
    assert ng.vector("v(m)")[0] == pytest.approx(0.5, rel=1e-9)
    ng.command("alterparam rb=3k")
    ng.command("reset")
    ng.command("op")
    assert ng.vector("v(m)")[0] == pytest.approx(0.75, rel=1e-9)


def test_wrapper_rc_step(ng):
    plot = ng.tran(1e-9, 2e-6)
    assert plot.startswith("tran")
    # 1 ns ramp into 1 us: 1 - (tau / T)(e^(T / tau) - 1) e^(-t / tau)
    exact = 1 - 1e3 * math.expm1(1e-3) * math.exp(-2)
    assert ng.vector("v(o)")[-1] == pytest.approx(exact, abs=2e-4)
    assert ng.vector("time")[-1] == pytest.approx(2e-6)


def test_wrapper_new_plot_each_tran(ng):
    first = ng.tran(1e-8, 1e-6)
    assert ng.tran(1e-8, 1e-6) != first


def test_wrapper_fails_on_a_missing_vector(ng):
    ng.command("op")
    with pytest.raises(NgspiceError, match="no vector"):
        ng.vector("v(nowhere)")


def test_wrapper_fails_on_an_error(ng):
    for bad in ("alterparam", "alterparam nosuch=3", "nosuchcommand",
                "let x = nosuchvector + 1", "tran 1n"):
        with pytest.raises(NgspiceError, match="failed on"):
            ng.command(bad)


# ---- one sample's points, on a stand-in for ngspice ---------------------------------

class FakeNgspice:
    """Answers VREF = 0.56 + 3 mV code at the end of a settled transient."""

    def __init__(self, drift=0.0):
        self.log, self.params, self.drift, self.runs = [], {}, drift, 0

    def command(self, text):
        self.log.append(text)
        if text.startswith("alterparam "):
            name, value = text.split()[1].split("=")
            self.params[name] = float(value)

    def tran(self, step, stop):
        self.runs += 1
        return f"tran{self.runs}"

    def vector(self, name):
        n = 401
        if name == "time":
            return [i * 1e-6 for i in range(n)]
        v = 0.56 + 0.003 * self.params.get("code", 16) + self.drift * self.runs
        return {"v(vref)": [v] * n, "v(xdut.xcore.b)": [0.65] * n,
                "v(xdut.xcore.eb)": [0.60] * n}[name]


def test_sample_sets_the_point_then_resets_then_the_temperature():
    fake = FakeNgspice()
    part = tb.Sample(fake, Path("/d/trim.sp"))
    assert part.vref(5, 1.8, 27, 1) == pytest.approx(0.575)
    assert fake.log == ["source /d/trim.sp", "alterparam code=5", "alterparam vdd=1.8",
                        "alterparam meter=1", "reset", "option temp=27"]
    part.vref(5, 1.8, 27, 1)
    assert fake.runs == 1                       # a point is simulated once
    part.vref(5, 1.62, -20, 0)
    assert fake.log[-5:] == ["alterparam code=5", "alterparam vdd=1.62", "alterparam meter=0",
                             "reset", "option temp=-20"]


def test_sample_repeat_holds():
    part = tb.Sample(FakeNgspice(), Path("d.sp"))
    part.vref(0, 1.8, 27, 1)
    part.vref(31, 1.8, 27, 1)
    assert part.vref(0, 1.8, 27, 1, again=True) == pytest.approx(0.56)


def test_sample_repeat_catches_a_new_draw():
    part = tb.Sample(FakeNgspice(drift=2e-6), Path("d.sp"))
    part.vref(0, 1.8, 27, 1)
    part.vref(31, 1.8, 27, 1)
    with pytest.raises(BenchError, match="changed across reset"):
        part.vref(0, 1.8, 27, 1, again=True)


def test_circuit_failure_leaves_every_figure_without_a_value(monkeypatch, capsys):
    def stuck():
        raise tb.CircuitFailure("code 0, 1.8 V, 27 C, meter on: not the working state")
    monkeypatch.setattr(tb, "run", stuck)
    assert tb.main() == 0
    out = capsys.readouterr().out
    assert "Circuit failed: trim bench" in out
    for name in tb.FIGURES:
        assert f"{name} = failed" in out
    assert "= 0" not in out and "= 1" not in out


def test_trim_failure_is_the_circuits(monkeypatch, capsys):
    def flat():
        raise tb.trim.TrimError("VREF(31) = 0.56 V is not above VREF(0) = 0.56 V")
    monkeypatch.setattr(tb, "run", flat)
    assert tb.main() == 0
    assert "in_range = failed" in capsys.readouterr().out


def test_simulator_failure_is_an_error(monkeypatch, capsys):
    def broken():
        raise tb.NgspiceError("timestep too small")
    monkeypatch.setattr(tb, "run", broken)
    assert tb.main() == 1
    assert "Error: trim bench" in capsys.readouterr().err
