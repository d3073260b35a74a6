"""The model's equations on parts with known answers, and the readers of the block results."""

import math

import pytest

from cacheref import model
from cacheref.blocks import BlockError, crossing, resistors, switch_conductances
from cacheref.model import Blocks, Curve, Junction, Load, ModelError
from cacheref.modelbench import core_levels

K_OVER_Q = 1.380649e-23 / 1.602176634e-19


# ---- a part with given junctions, resistors, mirror and offset -------------------------

def junction(area, vt=0.025, i_s=1e-16):
    volts = [0.20 + 0.001 * k for k in range(751)]
    return Junction(volts, [area * i_s * math.exp(v / vt) for v in volts], f"x{area}")


def flat(ratio=1.0, vdd=1.8):
    return Curve([0.0, vdd], [ratio, ratio])


NO_R4 = 1e15       # Ohm: R4a and R4b so large that C leaves A and B alone (revision A)


def part(vos=0.0, vt=0.025, m2=1.0, m3=1.0, code=31, switch=0.0, temp=27, r4=NO_R4, m5=1.0):
    # R1 100 k, R2a = R2b = 1 M, R3 = 500 k fixed plus 31 k of segments at code 31
    segments = (1e3, 2e3, 4e3, 8e3, 16e3)
    switches = tuple(0.0 if (code >> b) & 1 else switch for b in range(5))
    return Blocks(temp=temp, vdd=1.8, code=code, q1=junction(1, vt), q2=junction(8, vt),
                  q3=junction(1, vt), r2a=1e6, r2b=1e6, r4a=r4, r4b=r4, r1=100e3, r3fix=500e3,
                  segments=segments, switches=switches, i1=flat(), i2=flat(m2), i3=flat(m3),
                  i5=flat(m5), vos=vos)


def test_vref_known_answer():
    # Equal mirror, no offset: Q1 and the eight Q2 carry equal currents, so
    # dV_EB = VT ln 8 = 51.986 mV and I_R1 = dV_EB / R1 = 0.519860 uA;
    # V_EB1 = VT ln(I_R1 / IS) = 0.5592914 V; I_A = V_EB1 / R2 + I_R1 = 1.0791518 uA;
    # VREF = (R3/R2)(V_EB1 + (R2/R1) dV_EB) = 531 k * 1.0791518 uA = 0.5730296 V
    core = model.solve(part())
    assert core.dveb == pytest.approx(0.025 * math.log(8), rel=1e-6)
    assert core.v_a == pytest.approx(0.5592914, abs=1e-6)
    assert core.i_a == pytest.approx(1.0791518e-6, rel=1e-6)
    assert core.vref == pytest.approx(0.5730296, abs=1e-6)
    first = model.first_order(part(), core)
    assert first.vref == pytest.approx(0.5730296, abs=1e-6)
    assert first.ptat == pytest.approx(531e3 / 100e3 * 0.025 * math.log(8), rel=1e-6)


def test_large_r4_gives_revision_a():
    # R4 of 1e15 Ohm: C takes nothing from A and B, so the solution is that of revision A
    # above, and Q3 carries M5's copy of I_A: V_C = VT ln(1.0791518 uA / IS) = 0.5775507 V
    core = model.solve(part())
    assert core.vref == pytest.approx(0.5730296, abs=1e-6)
    assert core.v_c == pytest.approx(0.025 * math.log(1.0791518e-6 / 1e-16), abs=1e-6)
    assert core.i_e3 == pytest.approx(core.i_a, rel=1e-6)
    assert model.first_order(part(), core).curv == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("m5, v_c, i_a, vref", [
    # Equal mirror, R2a = R2b, R4a = R4b = 500 k: Q1 and R1 still carry one current,
    # I_E1 = VT ln 8 / R1 = 0.519860 uA, so V_A = 0.5592914 V as in revision A. Node C:
    # m5 (V_A/R2 + I_E1 + (V_A - V_C)/R4) + 2 (V_A - V_C)/R4 = IS exp(V_C/VT), solved for V_C;
    # then I_A = V_A/R2 + I_E1 + (V_A - V_C)/R4 and VREF = 531 k I_A
    (1.0, 0.5752307, 1.0472731e-6, 0.5561020),
    (2.0, 0.5916818, 1.0143709e-6, 0.5386310),     # M5 twice M1: C higher, less I_A
])
def test_node_c_known_answer(m5, v_c, i_a, vref):
    b = part(r4=500e3, m5=m5)
    core = model.solve(b)
    assert core.v_a == pytest.approx(0.5592914, abs=1e-6)
    assert core.v_c == pytest.approx(v_c, abs=1e-6)
    assert core.i_a == pytest.approx(i_a, rel=1e-6)
    assert core.i_e3 == pytest.approx(1e-16 * math.exp(v_c / 0.025), rel=1e-4)
    assert core.vref == pytest.approx(vref, abs=1e-6)
    assert core.m5 == m5
    # the first-order form is exact for a ratio-exact mirror: the R4 part is (R3/R4)(V_A - V_C)
    first = model.first_order(b, core)
    assert first.curv == pytest.approx(531e3 / 500e3 * (0.5592914 - v_c), abs=2e-6)
    assert first.vref == pytest.approx(vref, abs=1e-6)


def test_node_c_offset_gain():
    # With R4 to C, A and B see Q3 too: Z_A and Z_B fall, and the first-order gain still
    # follows the full equations
    b = part(r4=500e3)
    first = model.first_order(b, model.solve(b))
    alone = model.first_order(part(), model.solve(part()))
    assert first.z_a < alone.z_a and first.z_b < alone.z_b
    assert model.offset_gain(b) == pytest.approx(first.offset_gain, rel=0.02)


def test_current_into_c_reaches_vref_only_through_r4():
    b = part(r4=500e3)
    core = model.solve(b)
    assert model.transfer(part(), "c") == pytest.approx(0, abs=1e-3)
    assert abs(model.transfer(b, "c")) > 1e3
    shares = model.noise_shares(b, core, 0.0, (0.0, 0.0, 0.0, 10e-15), (0.0, 0.0, 10e-15))
    assert shares["Q3"] == pytest.approx(shares["M5"], rel=1e-12) and shares["Q3"] > 0
    assert shares["R4a"] > 0 and shares["R4b"] > 0
    alone = model.noise_shares(part(), model.solve(part()), 0.0, (0.0, 0.0, 0.0, 10e-15),
                               (0.0, 0.0, 10e-15))
    assert alone["Q3"] < 1e-12 * shares["Q3"]


@pytest.mark.parametrize("change", [
    dict(q3=None),                                    # missing Q3
    dict(q3="Q3"),                                    # garbled
    dict(i5=None),                                    # missing M5
    dict(i5=(0.0, 1.0)),
    dict(r4a=math.nan),
    dict(r4b=0.0),
    dict(r4a="500k"),
])
def test_garbled_q3_m5_or_r4_fails(change):
    b = part(r4=500e3)
    fields = {k: getattr(b, k) for k in b.__dataclass_fields__ if k != "extra"}
    with pytest.raises(ModelError):
        Blocks(**{**fields, **change})


@pytest.mark.parametrize("name", ["q3", "i5", "r4a"])
def test_blocks_without_q3_m5_or_r4_fail(name):
    b = part(r4=500e3)
    fields = {k: getattr(b, k) for k in b.__dataclass_fields__ if k not in ("extra", name)}
    with pytest.raises(TypeError):
        Blocks(**fields)


@pytest.mark.parametrize("mirror_in, pnp_in", [
    ((0.0, 0.0, 0.0), (0.0, 0.0, 0.0)),               # no M5
    ((0.0,) * 4, (0.0, 0.0)),                         # no Q3
    ((0.0, 0.0, 0.0, math.nan), (0.0,) * 3),          # garbled
    ((0.0,) * 4, (0.0, 0.0, "1e-15")),
])
def test_noise_needs_q3_and_m5(mirror_in, pnp_in):
    b = part(r4=500e3)
    with pytest.raises(ModelError):
        model.noise_shares(b, model.solve(b), 0.0, mirror_in, pnp_in)


def test_q3_run_that_c_cannot_reach_fails():
    # Q3 a hundred times too weak to carry M5's current inside its run: no working point
    b = part(r4=500e3)
    volts = [0.20 + 0.001 * k for k in range(401)]          # the run stops at 0.6 V
    b.q3 = Junction(volts, [1e-18 * math.exp(v / 0.025) for v in volts], "weak Q3")
    with pytest.raises(ModelError):
        model.solve(b)


def test_unknown_node_fails():
    with pytest.raises(ModelError, match="no node"):
        model.solve(part(), inject={"d": 1e-9})


def test_tempco_known_answer():
    # VT = kT/q with IS held: at -20 C VT = 21.8148 mV, I_R1 = 0.453626 uA, V_EB1 = 0.485060 V,
    # VREF = 0.498442 V; at 85 C VT = 30.8630 mV, I_R1 = 0.641778 uA, V_EB1 = 0.696958 V,
    # VREF = 0.710869 V; the box over 105 C on 0.600 V is 3371.8 ppm/C
    cold = model.solve(part(vt=K_OVER_Q * 253.15)).vref
    hot = model.solve(part(vt=K_OVER_Q * 358.15)).vref
    assert cold == pytest.approx(0.498442, abs=2e-6)
    assert hot == pytest.approx(0.710869, abs=2e-6)
    assert model.box_ppm([hot, cold]) == pytest.approx(3371.8, abs=0.5)
    assert model.box_ppm([cold, hot]) == model.box_ppm([hot, cold])


@pytest.mark.parametrize("vos", [1e-3, -1e-3])
def test_offset_moves_vref_by_the_first_order_gain(vos):
    # Z_A = R2 || VT/I_E1 = 1 M || 48.09 k = 45.88 k; Z_B = R2 || (R1 + VT/I_E2) =
    # 1 M || 148.09 k = 128.99 k; R3 / (Z_B - Z_A) = 531 k / 83.11 k = 6.389 V/V, so a
    # +1 mV offset lifts VREF by about 6.4 mV and -1 mV lowers it as much
    base = model.solve(part())
    gain = model.first_order(part(), base).offset_gain
    assert gain == pytest.approx(6.389, abs=0.01)
    moved = model.solve(part(vos=vos)).vref - base.vref
    assert moved == pytest.approx(gain * vos, rel=0.03)
    assert model.offset_gain(part()) == pytest.approx(gain, rel=0.02)


def test_m3_scales_vref():
    base = model.solve(part()).vref
    assert model.solve(part(m3=1.01)).vref == pytest.approx(1.01 * base, rel=1e-9)


@pytest.mark.parametrize("error", [1e-3, -1e-3])
def test_m2_acts_as_an_offset_of_the_other_sign(error):
    # M2 over M1 by 0.1 % pushes eps I_A Z_B = 1e-3 * 1.0792 uA * 128.99 k = 0.1392 mV into B;
    # the loop takes it back by lowering the current, so VREF falls by 6.389 * 0.1392 = 0.889 mV
    base = model.solve(part())
    moved = model.solve(part(m2=1 + error)).vref - base.vref
    assert moved == pytest.approx(-6.389 * error * 1.0792e-6 * 128.99e3, rel=0.03)


def test_closed_switches_add_their_resistance():
    # code 0: every segment shorted by a 20 Ohm switch; R3 = 500 k + sum of seg || 20 Ohm
    b = part(code=0, switch=1 / 20)
    expected = 500e3 + sum(s * 20 / (s + 20) for s in (1e3, 2e3, 4e3, 8e3, 16e3))
    assert b.r3() == pytest.approx(expected, rel=1e-12)
    assert b.r3() == pytest.approx(500e3 + 99.235, abs=0.001)
    assert model.solve(b).vref == pytest.approx(model.solve(part()).vref * expected / 531e3, rel=1e-9)


def test_meter_loads_vref():
    # 0.1 nA and 5 GOhm on about 0.573 V through R3 = 531 k: VREF falls by 531 k * 0.215 nA
    free = model.solve(part()).vref
    loaded = model.solve(part(), Load(ohms=5e9, amps=0.1e-9)).vref
    assert free - loaded == pytest.approx(531e3 * (0.1e-9 + free / 5e9), rel=2e-3)


def test_noise_shares_known_resistor():
    # R3's thermal current 4kT/R3 across R3 gives 4kT R3 at VREF
    b = part()
    core = model.solve(b)
    shares = model.noise_shares(b, core, 0.0, (0.0,) * 4, (0.0,) * 3)
    assert shares["R3"] == pytest.approx(4 * 1.380649e-23 * 300.15 * 531e3, rel=1e-3)
    assert shares["amp"] == 0
    with_amp = model.noise_shares(b, core, 100e-9, (0.0,) * 4, (0.0,) * 3)
    assert with_amp["amp"] == pytest.approx((100e-9 * 6.389) ** 2, rel=0.04)


def test_core_levels_follow_the_chain():
    b = part(code=0, switch=1 / 20)
    core = model.solve(b)
    levels = core_levels(b, core, 1.0)
    assert levels.i_3 == pytest.approx(core.vref / b.r3())
    assert levels.nodes[0] == pytest.approx(levels.i_3 * b.position(0))
    assert levels.nodes[4] == pytest.approx(levels.i_3 * sum(b.position(k) for k in range(5)))


# ---- curves ------------------------------------------------------------------------------

def test_junction_inverse():
    q = junction(1)
    assert q.voltage(q.current(0.6123)) == pytest.approx(0.6123, abs=1e-12)
    assert q.conductance(0.6) == pytest.approx(q.current(0.6) / 0.025, rel=1e-9)


@pytest.mark.parametrize("volts, amps", [
    ([0.5, 0.6], [1e-9]),                  # missing point
    ([0.5, 0.6], [1e-9, math.nan]),        # garbled
    ([0.5, 0.6], [1e-9, "2e-9"]),
    ([0.5, 0.6], [1e-9, 0.0]),             # a dead junction
    ([0.6, 0.5], [1e-9, 2e-9]),            # falling voltage
    ([0.5, 0.6], [2e-9, 1e-9]),            # falling current
])
def test_junction_refuses(volts, amps):
    with pytest.raises(ModelError):
        Junction(volts, amps)


def test_curve_outside_its_run_fails():
    with pytest.raises(ModelError, match="outside"):
        Curve([0.0, 1.0], [1.0, 2.0])(1.5)


def test_no_working_point_fails():
    # Q2 with less area than Q1: R1 never carries current, so the core has no working point
    b = part()
    b.q2 = junction(0.5)
    with pytest.raises(ModelError, match="no working point"):
        model.solve(b)


# ---- readers of the block results -----------------------------------------------------

def res_levels():
    return {"a": 0.6, "b": 0.61, "c": 0.625, "eb": 0.55, "vref": 0.6, "s4": 0.05, "s3": 0.04,
            "s2": 0.03, "s1": 0.02, "s0": 0.01}


def res_currents(levels, r2a=1.1e6, r2b=1.2e6, r4a=0.4e6, r4b=0.5e6, r1=0.1e6, r3fix=0.5e6,
                 seg=(1e3, 2e3, 4e3, 8e3, 16e3)):
    # what each source drives into its node, from known resistors
    i_r1 = (levels["b"] - levels["eb"]) / r1
    i_r4a = (levels["a"] - levels["c"]) / r4a
    i_r4b = (levels["b"] - levels["c"]) / r4b
    chain = ["vref", "s4", "s3", "s2", "s1", "s0"]
    values = [r3fix] + list(reversed(seg))
    flows = [(levels[u] - (levels[d] if d else 0.0)) / r for u, d, r in
             zip(chain, chain[1:] + [None], values)]
    amps = {"a": levels["a"] / r2a + i_r4a, "b": levels["b"] / r2b + i_r1 + i_r4b,
            "c": -i_r4a - i_r4b, "eb": -i_r1, "vref": flows[0]}
    for k, node in enumerate(chain[1:]):
        amps[node] = flows[k + 1] - flows[k]
    return amps


def res_three(levels, **given):
    """The currents at the core's levels, with C held at A's level and at B's."""
    return (res_currents(levels, **given), res_currents({**levels, "c": levels["a"]}, **given),
            res_currents({**levels, "c": levels["b"]}, **given))


def test_resistors_known_answer():
    levels = res_levels()
    out = resistors(levels, *res_three(levels))
    assert out["r2a"] == pytest.approx(1.1e6)
    assert out["r2b"] == pytest.approx(1.2e6)
    assert out["r4a"] == pytest.approx(0.4e6)
    assert out["r4b"] == pytest.approx(0.5e6)
    assert out["r1"] == pytest.approx(0.1e6)
    assert out["r3fix"] == pytest.approx(0.5e6)
    assert out["segments"] == pytest.approx((1e3, 2e3, 4e3, 8e3, 16e3))


def test_resistors_with_c_below_a_and_b():
    # R4a and R4b carry current from A and B into C: the same values come out
    levels = {**res_levels(), "c": 0.58}
    out = resistors(levels, *res_three(levels))
    assert (out["r4a"], out["r4b"]) == pytest.approx((0.4e6, 0.5e6))


def test_resistors_swapped_r4_runs_are_caught():
    # the runs with C at A and at B swapped: R2a and R2b read 5 % off, and then R4a and R4b
    # no longer carry what C takes
    levels = res_levels()
    amps, at_a, at_b = res_three(levels)
    with pytest.raises(BlockError, match="C takes"):
        resistors(levels, amps, at_b, at_a)


@pytest.mark.parametrize("change", [
    lambda lv, am, a, b: lv.pop("eb"),                   # missing level
    lambda lv, am, a, b: lv.pop("c"),                    # no level of C
    lambda lv, am, a, b: am.pop("s2"),                   # missing current
    lambda lv, am, a, b: am.pop("c"),                    # no current of C
    lambda lv, am, a, b: a.pop("a"),                     # no run with C at A
    lambda lv, am, a, b: b.update(b=math.nan),           # garbled run with C at B
    lambda lv, am, a, b: am.update(a=math.nan),          # garbled
    lambda lv, am, a, b: am.update(b="1e-6"),
    lambda lv, am, a, b: am.update(a=-am["a"]),          # a source that drives the wrong way
    lambda lv, am, a, b: am.update(c=2 * am["c"]),       # C does not balance R4a and R4b
    lambda lv, am, a, b: am.update(c=-am["c"]),
])
def test_resistors_refuse(change):
    levels = res_levels()
    amps, at_a, at_b = res_three(levels)
    change(levels, amps, at_a, at_b)
    with pytest.raises(BlockError):
        resistors(levels, amps, at_a, at_b)


def test_resistors_refuse_c_at_a():
    # C held at A's level: R4a carries nothing and cannot be read
    levels = {**res_levels(), "c": 0.6}
    with pytest.raises(BlockError, match="r4a"):
        resistors(levels, *res_three(levels))


def test_switches_known_answer():
    # code 0b10110: switches 0 and 3 closed (20 Ohm), 1, 2, 4 open (1 G leakage); 1 uA down the chain
    segments = (1e3, 2e3, 4e3, 8e3, 16e3)
    own = (20.0, 1e9, 1e9, 20.0, 1e9)
    i_3, level, nodes = 1e-6, 0.0, []
    for seg, sw in zip(segments, own):
        level += i_3 * seg * sw / (seg + sw)
        nodes.append(level)
    g = switch_conductances(0b10110, i_3, segments, nodes)
    assert [1 / x for x in g] == pytest.approx(own, rel=1e-6)


@pytest.mark.parametrize("nodes", [
    (1e-5, 2e-5, 3e-5, 4e-5),                 # missing node
    (1e-5, 2e-5, math.nan, 4e-5, 5e-5),       # garbled
    (1e-5, 2e-5, 2e-5, 4e-5, 5e-5),           # a switch that drops nothing
])
def test_switches_refuse(nodes):
    with pytest.raises(BlockError):
        switch_conductances(0, 1e-6, (1e3, 2e3, 4e3, 8e3, 16e3), nodes)


def test_closed_switch_passing_less_than_its_segment_fails():
    # closed switch 0 that passes less than its 1 k segment: the drop is that of 2 k
    with pytest.raises(BlockError, match="closed switch 0"):
        switch_conductances(0b11110, 1e-6, (1e3, 2e3, 4e3, 8e3, 16e3),
                            (2e-3, 4e-3, 8e-3, 16e-3, 32e-3))


@pytest.mark.parametrize("ys, expected", [
    ([-3.0, -1.0, 1.0, 3.0], 0.25),          # rising
    ([3.0, 1.0, -1.0, -3.0], 0.25),          # falling
    ([-3.0, 0.0, 3.0, 6.0], 0.0),            # on a point
])
def test_crossing_known_answer(ys, expected):
    assert crossing([-0.5, 0.0, 0.5, 1.0], ys, 0.0, "test") == pytest.approx(expected)


@pytest.mark.parametrize("xs, ys", [
    ([0.0, 1.0, 2.0], [1.0, 2.0, 3.0]),       # no crossing
    ([0.0, 1.0, 2.0], [-1.0, 1.0, -1.0]),     # two crossings
    ([0.0, 1.0, 2.0], [-1.0, 1.0]),           # missing point
    ([0.0, 1.0, 2.0], [-1.0, math.nan, 1.0]), # garbled
    ([], []),
])
def test_crossing_refuses(xs, ys):
    with pytest.raises(BlockError):
        crossing(xs, ys, 0.0, "test")

