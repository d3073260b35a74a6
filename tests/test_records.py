"""Model samples, their statistics and the readers of the block runs, on parts with known answers."""

import json
import math
import random
import statistics

import pytest

from cacheref import model, records
from cacheref.model import Blocks, Curve, Junction
from cacheref.records import Draw, Part, RecordError, Sigmas

CLOSED, OPEN = 1 / 20, 0.0     # S: a 20 Ohm switch, and one that passes nothing
SEGMENTS = (2.9e3, 5.8e3, 11.6e3, 23.2e3, 46.4e3)


# ---- a trimmable part: R1 100 k, R2a = R2b = 1 M, R3 184 steps of 2.9 k plus the segments;
# R4a = R4b = 1e15 Ohm (C leaves A and B alone, as in revision A) unless given ----

def junction(area, vt=0.025, i_s=1e-16):
    volts = [0.20 + 0.001 * k for k in range(751)]
    return Junction(volts, [area * i_s * math.exp(v / vt) for v in volts], f"x{area}")


def flat(ratio=1.0):
    return Curve([0.0, 1.8], [ratio * 1e-6, ratio * 1e-6])


def build(code, closed=CLOSED, r4=1e15):
    switches = tuple(OPEN if (code >> b) & 1 else closed for b in range(5))
    return Blocks(temp=27, vdd=1.8, code=code, q1=junction(1), q2=junction(8), q3=junction(1),
                  r2a=1e6, r2b=1e6, r4a=r4, r4b=r4, r1=100e3, r3fix=184 * 2.9e3,
                  segments=SEGMENTS, switches=switches, i1=flat(), i2=flat(), i3=flat(),
                  i5=flat(), vos=0.0)


def builds(r4=1e15):
    return build(records.CODE_LOW, r4=r4), build(records.CODE_HIGH, r4=r4)


def sigmas(**given):
    return Sigmas(**given)


# ---- sampling ---------------------------------------------------------------------------

def test_zero_sigmas_give_the_nominal_part():
    low, high = builds()
    nominal = Part(low, high)
    rec = records.run_corner("tt", low, high, sigmas(), count=50)
    assert rec.sigma0 == 0
    assert rec.mean0 == nominal.vref(0)
    assert all(value == 0 for value in rec.alone.values())
    assert rec.in_range == 50 and rec.refused == 0
    assert rec.codes == (rec.nominal_code, rec.nominal_code)
    assert rec.residual_sigma == 0


def test_nominal_part_known_answer():
    # I_A = V_EB1/R2 + VT ln 8 / R1 = 1.0791518 uA; code 0: R3 = 533.6 k + each segment || 20 Ohm
    # = 533.6996 k; code 31: 533.6 k + 89.9 k; VREF(0) lies 4 % under 0.600 V, so the trim
    # picks code 7 or 8 (8.3 steps of 2.9 k x 1.079 uA = 3.13 mV)
    low, high = builds()
    part = Part(low, high)
    r3_0 = 533.6e3 + sum(s * 20 / (s + 20) for s in SEGMENTS)
    assert part.vref(0, model.NO_LOAD) == pytest.approx(r3_0 * 1.0791518e-6, rel=1e-6)
    assert part.vref(31, model.NO_LOAD) == pytest.approx(623.5e3 * 1.0791518e-6, rel=1e-6)
    assert records.trim.trim(part.vref).code in (7, 8)


def test_each_switch_comes_from_the_build_that_has_it_in_that_state():
    # closed switches of the high build at 30 Ohm: code 0 takes bits 0, 1 from it (12 = 01100
    # has them closed too, so those come from the low build) and bits 2, 3 from the high build
    low, high = build(records.CODE_LOW), build(records.CODE_HIGH, closed=1 / 30)
    part = Part(low, high)
    assert part.blocks(0).switches == (CLOSED, CLOSED, 1 / 30, 1 / 30, CLOSED)
    assert part.blocks(31).switches == (OPEN,) * 5
    assert part.blocks(records.CODE_HIGH).switches == high.switches
    with pytest.raises(RecordError):
        part.blocks(32)


def test_offset_share_is_sigma_times_the_gain():
    # Z_A = 1 M || 48.09 k = 45.88 k, Z_B = 1 M || 148.09 k = 128.99 k; at code 0 the gain is
    # R3 / (Z_B - Z_A) = 533.70 k / 83.11 k = 6.4216 V/V, so 1 mV of V_os is 6.42 mV at VREF
    low, high = builds()
    rec = records.run_corner("tt", low, high, sigmas(vos=1e-3), count=400)
    drawn = statistics.stdev(d.vos for d in records.draws(sigmas(vos=1e-3), 400))
    assert rec.offset_gain == pytest.approx(6.4216, rel=0.01)
    assert rec.offset_at_vref == pytest.approx(6.4216e-3, rel=0.01)
    assert rec.alone["offset"] == pytest.approx(6.4216 * drawn, rel=0.02)
    assert rec.sigma0 == pytest.approx(rec.alone["offset"], rel=1e-12)
    assert rec.alone["mirror"] == 0


BASE = dict(vos=0.5e-3, m2=4e-3, m3=3e-3, m5=3.5e-3, m23=6e-6, m25=5e-6, m35=4e-6,
            r2a_r1=1e-3, r2b_r2a=6e-4, r3_r2a=7e-4, dveb=7e-5, veb31=9.3e-5,
            veb31_dveb=-2 / 3 * 7e-5 * 9.3e-5)


@pytest.mark.parametrize("source", records.SOURCES)
def test_doubling_a_sigma_doubles_its_share(source):
    low, high = builds(r4=500e3)
    one = records.run_corner("tt", low, high, sigmas(**BASE), count=200)
    two = records.run_corner("tt", low, high, sigmas(**BASE).scaled(source, 2), count=200)
    assert two.alone[source] == pytest.approx(2 * one.alone[source], rel=0.03)
    others = [s for s in records.SOURCES if s != source]
    assert [two.alone[s] for s in others] == pytest.approx([one.alone[s] for s in others], rel=1e-9)


def correlation(xs, ys):
    return records.covariance(xs, ys) / (statistics.stdev(xs) * statistics.stdev(ys))


def test_draws_keep_the_mirror_covariance():
    sig = sigmas(m2=5e-3, m3=4e-3, m5=3e-3, m23=0.6 * 5e-3 * 4e-3, m25=0.3 * 5e-3 * 3e-3,
                 m35=-0.2 * 4e-3 * 3e-3)
    out = records.draws(sig, 4000)
    m2, m3, m5 = [d.m2 for d in out], [d.m3 for d in out], [d.m5 for d in out]
    assert statistics.stdev(m2) == pytest.approx(5e-3, rel=0.05)
    assert statistics.stdev(m3) == pytest.approx(4e-3, rel=0.05)
    assert statistics.stdev(m5) == pytest.approx(3e-3, rel=0.05)
    assert correlation(m2, m3) == pytest.approx(0.6, abs=0.04)
    assert correlation(m2, m5) == pytest.approx(0.3, abs=0.04)
    assert correlation(m3, m5) == pytest.approx(-0.2, abs=0.04)
    assert records.draws(sig, 10) == records.draws(sig, 10)          # fixed seed


def test_draws_keep_q3_against_the_array_drop():
    # the kit's per-device draws: one unit's sigma s = 60 uV gives the drop s sqrt(9/8) and
    # Q3 - Q1 s sqrt(2), correlated by -2/3
    dveb = 60e-6 * math.sqrt(9 / 8)
    veb31 = records.VEB31_PER_DVEB * dveb
    assert veb31 == pytest.approx(60e-6 * math.sqrt(2), rel=1e-12)
    assert records.VEB31_DVEB_CORRELATION == pytest.approx(-2 / 3, rel=1e-12)
    out = records.draws(sigmas(dveb=dveb, veb31=veb31, veb31_dveb=-60e-6 ** 2), 4000)
    drop, q3 = [d.dveb for d in out], [d.veb31 for d in out]
    assert statistics.stdev(q3) == pytest.approx(veb31, rel=0.05)
    assert correlation(drop, q3) == pytest.approx(-2 / 3, abs=0.04)


def test_zero_new_sigmas_draw_as_revision_a():
    # the first seven normals are drawn as before M5 and Q3 came in
    old = dict(vos=0.5e-3, m2=4e-3, m3=3e-3, m23=6e-6, r2a_r1=1e-3, r2b_r2a=6e-4, r3_r2a=7e-4,
               dveb=7e-5)
    rng = random.Random(records.SEED)
    for d in records.draws(sigmas(**old), 5):
        z = [rng.gauss(0.0, 1.0) for _ in range(9)]
        assert d.vos == pytest.approx(0.5e-3 * z[0], rel=1e-12)
        assert d.dveb == pytest.approx(7e-5 * z[6], rel=1e-12)
        assert d.m5 == 0 and d.veb31 == 0


@pytest.mark.parametrize("given", [
    dict(m2=1e-3, m3=1e-3, m23=2e-6),
    dict(m2=1e-3, m3=1e-3, m5=1e-3, m23=0.9e-6, m25=0.9e-6, m35=-0.9e-6),
    dict(m2=1e-3, m25=1e-7),                  # a covariance with a sigma of zero
    dict(dveb=1e-4, veb31=1e-4, veb31_dveb=-2e-8),
])
def test_impossible_covariance_fails(given):
    with pytest.raises(RecordError, match="covariance"):
        records.draws(sigmas(**given), 10)


@pytest.mark.parametrize("draw, expected", [
    # R4a = R4b = 500 k: I_E3 = 0.98352 uA, g3 = I_E3/VT = 39.34 uS. Q3 0.1 mV higher lifts
    # C by d g3 / (g3 + (m5 + 2)/R4) = 0.8677 d, which takes (R3/R4) 0.8677 d off VREF:
    # -(533.70 k/500 k) 0.8677 x 0.1 mV = -92.6 uV
    (Draw(veb31=1e-4), lambda v: -92.6e-6),
    (Draw(veb31=-1e-4), lambda v: 92.6e-6),
    # M5 1 % over M1: 1 % of I_A = 1.0473 uA more into C lifts it by 10.473 nA / (g3 + 3/R4)
    # = 0.2310 mV, so VREF falls by (533.70 k/500 k) 0.2310 mV = 0.2466 mV
    (Draw(m5=1e-2), lambda v: -0.2466e-3),
])
def test_q3_and_m5_move_vref_by_hand(draw, expected):
    low, high = builds(r4=500e3)
    nominal = Part(low, high).vref(0, model.NO_LOAD)
    moved = Part(low, high, draw).vref(0, model.NO_LOAD) - nominal
    assert moved == pytest.approx(expected(nominal), rel=0.05)


@pytest.mark.parametrize("draw, expected", [
    (Draw(r3_r2a=1e-3), lambda v: 1e-3 * v),                 # R3 scales VREF
    (Draw(r3_r2a=-1e-3), lambda v: -1e-3 * v),
    (Draw(m3=1e-2), lambda v: 1e-2 * v),                     # so does I3
    # R1 1 ppt lower: the PTAT part (R3/R1) VT ln 8 = 0.2774 V and, through Q1's current,
    # (R3/R2) VT of V_EB1, 0.0134 V, both rise by 1 ppt
    (Draw(r2a_r1=1e-3), lambda v: 0.2908e-3),
    # 0.1 mV more emitter drop: R1 and Q1 carry d/R1 more, which lifts V_EB1 by d / ln 8,
    # so VREF rises by R3 d (1/R1 + 1/(R2 ln 8)) = 5.594 d
    (Draw(dveb=1e-4), lambda v: 0.5594e-3),
    (Draw(dveb=-1e-4), lambda v: -0.5594e-3),
])
def test_deviations_move_vref_by_hand(draw, expected):
    low, high = builds()
    nominal = Part(low, high).vref(0, model.NO_LOAD)
    moved = Part(low, high, draw).vref(0, model.NO_LOAD) - nominal
    assert moved == pytest.approx(expected(nominal), rel=0.05)


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.2], -0.2), ([-0.2, 0.1], -0.2), ([0.3, -0.2], 0.3), ([-0.2, 0.3], 0.3),
])
def test_worst_keeps_its_sign_in_either_order(values, expected):
    assert records.worst(values) == expected


def test_sigma_needs_samples():
    with pytest.raises(RecordError):
        records.sigma([1.0, 2.0], "two")


# ---- readers ------------------------------------------------------------------------------

def write_runs(folder, bench, corner, values, count=20):
    for k in range(1, count + 1):
        run = folder / "spec" / bench / f"{corner}_sample_{k}"
        run.mkdir(parents=True)
        lines = ["No. of Data Rows : 201"] + [f"{name} = {value(k)!s}" for name, value in values.items()]
        (run / "run.log").write_text("\n".join(lines + ["Note: Simulation executed"]) + "\n")


def test_read_samples_known_answer(tmp_path):
    write_runs(tmp_path, "mirror", "tt", {"m2_ratio": lambda k: 1 + 1e-3 * (k % 2),
                                          "m3_ratio": lambda k: 1 - 1e-3 * (k % 2)})
    out = records.read_samples(tmp_path, "mirror", "tt", ["m2_ratio", "m3_ratio"])
    m2, m3 = [s["m2_ratio"] for s in out], [s["m3_ratio"] for s in out]
    # ten at +1e-3 and ten at 0: sigma = 0.5e-3 sqrt(20/19); the pair moves in opposite senses
    assert records.sigma(m2, "m2") == pytest.approx(0.5e-3 * math.sqrt(20 / 19), rel=1e-9)
    assert records.covariance(m2, m3) == pytest.approx(-0.25e-6 * 20 / 19, rel=1e-9)


@pytest.mark.parametrize("text", [
    "vos_mv = 1.5\n",                               # known answer, for the good case
    "",                                             # missing value
    "vos_mv = nan\n",                               # garbled
    "vos_mv = 1.2.3\n",
    "vos_mv = \n",
    "vos_mv = 1.5\nvos_mv = 1.6\n",                 # printed twice
    "Error: no crossing\nvos_mv = 1.5\n",           # a failed run
])
def test_read_log(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    if text == "vos_mv = 1.5\n":
        assert records.read_log(tmp_path / "run.log", ["vos_mv"]) == {"vos_mv": 1.5}
    else:
        with pytest.raises(RecordError):
            records.read_log(tmp_path / "run.log", ["vos_mv"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        records.read_log(tmp_path / "run.log", ["vos_mv"])


@pytest.mark.parametrize("count", [19, 21])
def test_wrong_sample_count_fails(tmp_path, count):
    write_runs(tmp_path, "amp_offset", "tt", {"vos_mv": lambda k: 0.1 * k}, count)
    with pytest.raises(RecordError):
        records.read_samples(tmp_path, "amp_offset", "tt", ["vos_mv"])


def test_blocks_round_trip(tmp_path):
    low, high = builds()
    path = tmp_path / records.OUTPUT
    path.write_text(json.dumps({"blocks": [records.blocks_json(low), records.blocks_json(high)]}))
    back_low, back_high = records.read_blocks(path)
    assert Part(back_low, back_high).vref(0) == pytest.approx(Part(low, high).vref(0), rel=1e-12)


@pytest.mark.parametrize("change", [
    lambda d: d["blocks"][0].pop("vos"),                           # missing entry
    lambda d: d["blocks"][0].pop("q3"),                            # no Q3
    lambda d: d["blocks"][1].pop("i5"),                            # no M5
    lambda d: d["blocks"][0].pop("r4b"),                           # no R4b
    lambda d: d["blocks"][0]["q3"].update(log_amps=[0.0]),         # Q3 cut short
    lambda d: d["blocks"][1]["i5"]["amps"].__setitem__(1, "x"),    # M5 garbled
    lambda d: d["blocks"][0].update(r4a=None),
    lambda d: d["blocks"][1]["i3"].update(amps=[1e-6]),            # missing point
    lambda d: d["blocks"][0].update(r1="100k"),                    # garbled
    lambda d: d["blocks"][0]["q2"]["log_amps"].__setitem__(5, float("nan")),
    lambda d: d["blocks"].pop(),                                   # one build only
    lambda d: d["blocks"].reverse(),                               # codes swapped
])
def test_garbled_blocks_fail(tmp_path, change):
    low, high = builds()
    data = {"blocks": [records.blocks_json(low), records.blocks_json(high)]}
    change(data)
    path = tmp_path / records.OUTPUT
    path.write_text(json.dumps(data))
    with pytest.raises(RecordError):
        records.read_blocks(path)


def test_unreadable_blocks_fail(tmp_path):
    with pytest.raises(RecordError):
        records.read_blocks(tmp_path / "none.json")
    (tmp_path / "cut.json").write_text('{"blocks": [')
    with pytest.raises(RecordError, match="not JSON"):
        records.read_blocks(tmp_path / "cut.json")


@pytest.mark.parametrize("text", ["tt/mirror\t0\tsignoff sim\n", "tt/mirror\tzero\tsignoff sim\tdir\n"])
def test_garbled_calls_fail(tmp_path, text):
    (tmp_path / "calls.tsv").write_text(text)
    with pytest.raises(RecordError, match="garbled"):
        records.read_calls(tmp_path / "calls.tsv")


# ---- the trimmed curve over temperature ---------------------------------------------------

TEMPS = (-20, 10, 27, 55, 85)


@pytest.mark.parametrize("shape, curvature_share", [
    (lambda t: 1e-5 * t, 0.0),                          # a straight line: all slope
    (lambda t: 1e-7 * (t - 32.5) ** 2, 1.0),            # symmetric about the span: all curvature
])
def test_split_box_of_a_line_and_a_bowl(shape, curvature_share):
    temps = list(range(-20, 86, 5))
    box = records.split_box(temps, [0.6 + shape(t) for t in temps])
    assert box.box == pytest.approx(max(map(shape, temps)) - min(map(shape, temps)), rel=1e-9)
    assert box.curvature == pytest.approx(curvature_share * box.box, abs=1e-12)
    assert box.slope == pytest.approx((1 - curvature_share) * box.box, abs=1e-12)
    assert box.tc_ppm == pytest.approx(box.box / (0.6 * 105) * 1e6, rel=1e-12)


def test_split_box_known_answer():
    # 0, 0, 1 mV at -20, 27, 85 C: the least-squares line has slope 54.33 uV / 5532.7 C^2
    # = 9.8205 uV/C through 0.3333 mV at 30.67 C, which leaves +0.1642, -0.2973 and
    # +0.1331 mV: curvature 0.4616 mV of the 1 mV box, slope the other 0.5384 mV
    b = records.split_box([-20, 27, 85], [0.0, 0.0, 1e-3])
    assert b.box == pytest.approx(1e-3, rel=1e-12)
    assert b.curvature == pytest.approx(0.4616e-3, rel=1e-3)
    assert b.slope == pytest.approx(0.5384e-3, rel=1e-3)
    with pytest.raises(RecordError):
        records.split_box([27, 27, 27], [0.6, 0.6, 0.6])


def test_emitter_draws_scale_with_absolute_temperature():
    d = records.at_temp(Draw(dveb=1e-4, veb31=-2e-4, vos=1e-3, m2=1e-2), 85)
    assert d.dveb == pytest.approx(1e-4 * 358.15 / 300.15, rel=1e-12)
    assert d.veb31 == pytest.approx(-2e-4 * 358.15 / 300.15, rel=1e-12)
    assert (d.vos, d.m2) == (1e-3, 1e-2)


def sweep_builds(tc=50e-6):
    """Builds at TEMPS whose fixed R3 moves by tc a degree: a trimmed curve that is a line."""
    out = {}
    for t in TEMPS:
        low, high = builds()
        for b in (low, high):
            b.temp, b.r3fix = t, b.r3fix * (1 + tc * (t - 27))
        out[t] = (low, high)
    return out


def test_corner_tempco_of_a_straight_part():
    low, high = builds()
    rec = records.run_corner("tt", low, high, sigmas(**BASE), count=30, sweep=sweep_builds())
    assert len(rec.boxes) == 30 and not rec.unswept
    k, code, worst = rec.worst_tc
    assert worst.tc_ppm == max(b.tc_ppm for _, _, b in rec.boxes)
    # R3fix is nearly all of R3: about 50 ppm/C of VREF's 0.6 V, a straight line
    assert rec.nominal_box.tc_ppm == pytest.approx(50, rel=0.1)
    assert worst.curvature < 1e-3 * worst.box
    assert set(rec.worst_by_source) == set(records.SOURCES)
    code_r3, alone = rec.worst_by_source["r3_r2a"]
    assert alone.curvature < 1e-3 * alone.box
    lines = records.tempco_lines(rec)
    assert len(lines) == 2 + len(records.SOURCES) and f"part {k}, code {code}" in lines[1]


def test_sweep_round_trip_and_garbled(tmp_path):
    low, high = builds()
    sweep = sweep_builds()
    data = {"blocks": [records.blocks_json(low), records.blocks_json(high)],
            "sweep": [[records.blocks_json(lo), records.blocks_json(hi)] for lo, hi in sweep.values()]}
    path = tmp_path / records.OUTPUT
    path.write_text(json.dumps(data))
    back = records.read_sweep(path)
    assert list(back) == list(TEMPS)
    assert back[85][0].r3fix == pytest.approx(sweep[85][0].r3fix, rel=1e-12)
    for change in (lambda d: d.pop("sweep"),                          # a bench before the sweep
                   lambda d: d["sweep"].pop(2),                       # no 27 C
                   lambda d: d["sweep"][0].reverse(),                 # codes swapped
                   lambda d: d["sweep"].append(d["sweep"][1])):       # a temperature twice
        broken = json.loads(json.dumps(data))
        change(broken)
        path.write_text(json.dumps(broken))
        with pytest.raises(RecordError):
            records.read_sweep(path)
