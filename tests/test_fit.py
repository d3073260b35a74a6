"""The fit's measurements on signals with known answers: the emitter voltage's order in T, the
R4 rule, the trimmed tempco, the knobs applied to a part and the circuit's units."""

import math

import pytest

from cacheref import fit, model
from cacheref.fit import FitError, Knobs
from cacheref.model import Blocks, Curve, Junction

TEMPS = [-20, -5, 10, 25, 27, 40, 55, 70, 85]
VT_PER_K = 1.380649e-23 / 1.602176634e-19


def veb_curve(vg0, veb0, order, temps=TEMPS):
    t0 = 300.15
    return [vg0 - (vg0 - veb0) * (t + 273.15) / t0
            - order * VT_PER_K * (t + 273.15) * math.log((t + 273.15) / t0) for t in temps]


@pytest.mark.parametrize("vg0, order", [(1.17, 3.7), (1.12, 5.6), (1.20, -0.3), (1.10, 0.0)])
def test_order_known_answer(vg0, order):
    out = fit.fit_order(TEMPS, veb_curve(vg0, 0.65, order))
    assert out.vg0 == pytest.approx(vg0, abs=1e-9)
    assert out.order == pytest.approx(order, abs=1e-6)
    assert out.veb0 == pytest.approx(0.65, abs=1e-12)
    assert out.rms < 1e-12


def test_order_of_a_kit_like_junction():
    # IS(T) = IS0 (T/T0)^XTI exp((Eg/VT0)(1 - T0/T)): at a fixed current V_EB follows the
    # fitted form exactly with V_G0 = Eg and eta = XTI, through the junction's own curves
    xti, eg, i_s0, t0 = 4.2, 1.15, 1e-17, 300.15
    veb = []
    for t in TEMPS:
        kelvin = t + 273.15
        vt = VT_PER_K * kelvin
        i_s = i_s0 * (kelvin / t0) ** xti * math.exp(eg / (VT_PER_K * t0) - eg / vt)
        volts = [0.20 + 0.001 * k for k in range(751)]
        q = Junction(volts, [i_s * math.exp(v / vt) for v in volts])
        veb.append(q.voltage(0.4e-6))
    out = fit.fit_order(TEMPS, veb)
    assert out.order == pytest.approx(xti, abs=1e-6)
    assert out.vg0 == pytest.approx(eg, abs=1e-8)


def test_order_swapped_temperatures_are_caught():
    # the voltages against the temperatures in reverse order: V_EB rises with T, which the
    # form cannot follow (V_G0 far from a band gap, millivolts of residue)
    out = fit.fit_order(TEMPS, list(reversed(veb_curve(1.17, 0.65, 3.7))))
    assert not 0.9 < out.vg0 < 1.4
    assert out.rms > 1e-3


@pytest.mark.parametrize("temps, veb", [
    (TEMPS, veb_curve(1.17, 0.65, 3.7)[:-1]),                 # missing point
    (TEMPS[:2], veb_curve(1.17, 0.65, 3.7, TEMPS[:2])),       # too few
    ([-20, 40, 85], veb_curve(1.17, 0.65, 3.7, [-20, 40, 85])),   # no point at 27 C
    (TEMPS, [math.nan] + veb_curve(1.17, 0.65, 3.7)[1:]),     # garbled
    (TEMPS, ["0.7"] + veb_curve(1.17, 0.65, 3.7)[1:]),
])
def test_order_refuses(temps, veb):
    with pytest.raises(FitError):
        fit.fit_order(temps, veb)


@pytest.mark.parametrize("args, expected", [
    ((60, 4.0), 20.0),                      # R2/(eta - 1)
    ((60, 5.646), 60 / 4.646),
    ((60, 5.6, 0.5, -0.3), 60 * 0.8 / 5.1),  # R2 (x1 - x3)/(eta - x1)
])
def test_r4_rule_known_answer(args, expected):
    assert fit.r4_rule(*args) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("args", [(60, 1.0), (60, 0.5), (60, 4.0, 0.5, 0.5), (60, 4.0, 0.2, 0.5)])
def test_r4_rule_refuses(args):
    with pytest.raises(FitError):
        fit.r4_rule(*args)


def test_trimmed_tempco_scales_to_the_target():
    # 0.3 V and 0.3003 V with 0.3 V at 27 C: scaled to 0.6 and 0.6006 V, a box of
    # 0.6 mV / (0.6 V x 105 C) = 9.524 ppm/C (4.76 unscaled)
    assert fit.trimmed_ppm([0.3, 0.3003], 0.3) == pytest.approx(1e6 * 0.6e-3 / 63, rel=1e-9)
    assert fit.trimmed_ppm([0.3003, 0.3], 0.3) == fit.trimmed_ppm([0.3, 0.3003], 0.3)
    assert fit.trimmed_ppm([0.6, 0.6006], 0.6) == pytest.approx(9.524, abs=1e-3)


@pytest.mark.parametrize("vrefs, at_trim", [
    ([0.3, math.nan], 0.3), ([0.3, 0.31], 0.0), ([0.3, 0.31], -0.3), ([0.3], 0.3),
    ([0.3, "0.31"], 0.3),
])
def test_trimmed_tempco_refuses(vrefs, at_trim):
    with pytest.raises(FitError):
        fit.trimmed_ppm(vrefs, at_trim)


def part():
    volts = [0.20 + 0.001 * k for k in range(751)]
    q = Junction(volts, [1e-16 * math.exp(v / 0.025) for v in volts])
    q8 = Junction(volts, [8e-16 * math.exp(v / 0.025) for v in volts])
    flat = Curve([0.0, 1.8], [1e-6, 1e-6])
    return Blocks(temp=27, vdd=1.8, code=31, q1=q, q2=q8, q3=q, r2a=1e6, r2b=1e6, r4a=400e3,
                  r4b=400e3, r1=100e3, r3fix=500e3, segments=(1e3, 2e3, 4e3, 8e3, 16e3),
                  switches=(0.0,) * 5, i1=flat, i2=flat, i3=flat, i5=flat, vos=0.0)


def test_knobs_scale_by_units():
    # R1 of 100 k at 5.75 units becomes 104.348 k at 6; R4 of 400 k at 20 units 240 k at 12;
    # I5 times 1.5; the part itself keeps its values
    b = part()
    out = fit.with_knobs(b, Knobs(6.0, 12, 1.5), Knobs(5.75, 20, 1.0))
    assert out.r1 == pytest.approx(100e3 * 6 / 5.75, rel=1e-12)
    assert (out.r4a, out.r4b) == pytest.approx((240e3, 240e3), rel=1e-12)
    assert out.i5(0.9) == pytest.approx(1.5e-6, rel=1e-12)
    assert (b.r1, b.r4a, b.i5(0.9)) == (100e3, 400e3, 1e-6)
    same = fit.with_knobs(b, Knobs(5.75, 20, 1.0), Knobs(5.75, 20, 1.0))
    assert model.solve(same).vref == model.solve(b).vref


def test_candidate_without_a_solution_is_kept_apart():
    # R1 at a hundredth of its units: R1 takes more than the mirror gives and the core has no
    # working point; the candidate says so and the ranking leaves it out
    b = part()
    circuit = Knobs(5.75, 20, 1.0)
    sweep = {27: b, 85: b}
    good = fit.evaluate(circuit, circuit, sweep, (b, b))
    bad = fit.evaluate(Knobs(0.0575, 20, 1.0), circuit, sweep, (b, b))
    assert not good.failed and good.tc_ppm == 0
    assert bad.failed and "no solution" in bad.line("x")
    assert fit.ranked([bad, good]) == [good]


def test_grid_steps():
    knobs = fit.grid(Knobs(5.75, 20, 1.0))
    r1s = sorted({k.r1 for k in knobs})
    r4s = sorted({k.r4 for k in knobs})
    assert len(knobs) == len(r1s) * len(r4s) * len(fit.M5_SCALES)
    assert Knobs(5.75, 20, 1.0) in knobs
    assert [b - a for a, b in zip(r1s, r1s[1:])] == pytest.approx([1 / 8] * (len(r1s) - 1))
    assert [b - a for a, b in zip(r4s, r4s[1:])] == [1] * (len(r4s) - 1)
    assert min(k.r4 for k in fit.grid(Knobs(5.75, 3, 1.0))) == 1


@pytest.mark.parametrize("groups, units", [([1, 1, 1, 1, 1, 2, 4], 5.75), ([6], 1 / 6),
                                           ([1] * 20, 20), ([1, 1, 3, 3], 8 / 3)])
def test_units_known_answer(groups, units):
    assert fit.units(groups) == pytest.approx(units, rel=1e-12)


@pytest.mark.parametrize("groups", [[], [0], [1, -2], ["1"], [1.5]])
def test_units_refuse(groups):
    with pytest.raises(FitError):
        fit.units(groups)


GEN_RES = '''
RESISTORS = [
    ("R1", "B", "EB", [1, 1, 1, 1, 1, 2, 4], "R1"),
    ("R2a", "A", "VSS", [1] * 60, "R2a"),
    ("R2b", "B", "VSS", [1] * 60, "R2b"),
    ("R4a", "A", "C", [1] * 20, "R4a"),
    ("R4b", "B", "C", [1] * 20, "R4b"),
]
'''


def test_circuit_units_from_the_script(tmp_path):
    path = tmp_path / "gen_res.py"
    path.write_text(GEN_RES)
    table = fit.circuit_units(path)
    assert (table["R1"], table["R2a"], table["R4a"]) == pytest.approx((5.75, 60, 20))


@pytest.mark.parametrize("text", [
    GEN_RES.replace('    ("R4b", "B", "C", [1] * 20, "R4b"),\n', ""),     # no R4b
    GEN_RES.replace('("R4b", "B", "C", [1] * 20', '("R4b", "B", "C", [1] * 21'),   # R4a != R4b
    GEN_RES.replace("[1, 1, 1, 1, 1, 2, 4]", "[1, 1, 'x']"),              # garbled
    "RESISTORS = [(\n",                                                    # cut short
    "",                                                                    # no table
])
def test_circuit_units_refuse(tmp_path, text):
    path = tmp_path / "gen_res.py"
    path.write_text(text)
    with pytest.raises(FitError):
        fit.circuit_units(path)


def test_circuit_units_missing_file(tmp_path):
    with pytest.raises(FitError):
        fit.circuit_units(tmp_path / "none.py")
