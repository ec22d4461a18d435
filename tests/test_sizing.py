import io
import json
import math
from dataclasses import replace
from pathlib import Path

import pytest

from kadcell import devices, sizing
from kadcell.sizing import NMOS, PMOS, Corner, Design, Margin, Part, Point, SizingError

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "design" / "device_table.csv"
RECORD = ROOT / "design" / "ota_start.json"

TT = Corner("tt", "tt", 1.8, 27.0)
SS_COLD = Corner("ss_cold", "ss", 1.62, -40.0, "high")
FF_HOT = Corner("ff_hot", "ff", 1.98, 85.0, "low")


@pytest.fixture(scope="module")
def committed():
    return sizing.run()


# operating point in round figures

def made_point(kind, l, vgs, vdsat, gm=1e-3, gds=1e-5):
    return Point(Part(kind, l, 10e-6, 1.0, 1, 10.0), vgs, vdsat, 0.5, gm, gds, 1e-14, 1.0, 1e-12)


def made():
    ops = {
        ("main", "pair"): made_point(NMOS, 0.5, 0.70, 0.10),
        ("main", "tail"): made_point(NMOS, 1.0, 0.70, 0.10),
        ("main", "source"): made_point(PMOS, 2.0, 1.20, 0.20),
        ("main", "pcascode"): made_point(PMOS, 0.15, 0.80, 0.15),
        ("main", "ncascode"): made_point(NMOS, 0.5, 0.70, 0.10),
        ("main", "sink"): made_point(NMOS, 1.0, 0.70, 0.10),
        ("pbooster", "input"): made_point(NMOS, 0.5, 0.70, 0.10),
        ("pbooster", "tail"): made_point(NMOS, 1.0, 0.70, 0.10),
        ("pbooster", "source"): made_point(PMOS, 0.5, 1.00, 0.15),
        ("pbooster", "cascode"): made_point(PMOS, 0.5, 1.00, 0.15),
        ("pbooster", "sink"): made_point(NMOS, 1.0, 0.70, 0.10),
        ("nbooster", "input"): made_point(PMOS, 0.35, 1.00, 0.10),
        ("nbooster", "tail"): made_point(PMOS, 2.0, 1.20, 0.20),
        ("nbooster", "load"): made_point(NMOS, 1.0, 0.70, 0.10),
    }
    design = Design({key: op.part for key, op in ops.items()}, reference=0.075)
    return design, ops


def row_of(rows, group, name):
    found = [row for row in rows if (row.group, row.name) == (group, name)]
    assert len(found) == 1, f"{group} {name} appears {len(found)} times"
    return found[0]


SINGLE_ROWS = [
    ("main", "tail"), ("main", "pair"), ("main", "source"), ("main", "pcascode at output high"),
    ("main", "ncascode at output low"), ("main", "sink"),
    ("pbooster", "output floor"), ("pbooster", "output ceiling"), ("pbooster", "tail"), ("pbooster", "input"),
    ("pbooster", "source"), ("pbooster", "diode cascode"),
    ("nbooster", "output ceiling"), ("nbooster", "output floor"), ("nbooster", "tail"), ("nbooster", "diode input"),
]
TOGETHER_ROWS = [("main", "source and pcascode at output high"), ("main", "sink and ncascode at output low")]
ROWS = SINGLE_ROWS[:6] + TOGETHER_ROWS + SINGLE_ROWS[6:]

# these three sit on a reference that tracks the device's own Vdsat, so their margin is the reference
TRACKING = {("main", "source"), ("main", "sink"), ("pbooster", "source")}


def test_headroom_holds_every_device_and_both_booster_ranges():
    design, ops = made()
    rows = sizing.headroom(design, ops, TT)
    assert [(row.group, row.name) for row in rows] == ROWS


def test_headroom_levels_on_paper():
    design, ops = made()
    level = sizing.levels(design, ops, TT)
    assert level["fold"] == pytest.approx(1.8 - 0.2 - 0.075)
    assert level["sink_top"] == pytest.approx(0.1 + 0.075)
    # the pair's source: 1.0 - 0.7 less the body effect of its own source voltage, about 0.05 V
    shift = 0.405 * (math.sqrt(0.9 + level["tail"]) - math.sqrt(0.9))
    assert level["tail"] == pytest.approx(1.0 - 0.7 - shift, abs=1e-6)
    assert 0.04 < shift < 0.06
    rows = sizing.headroom(design, ops, TT)
    assert row_of(rows, "main", "pcascode at output high").value == pytest.approx(1.525 - 1.115 - 0.15)
    assert row_of(rows, "main", "ncascode at output low").value == pytest.approx(0.385 - 0.175 - 0.1)
    assert row_of(rows, "main", "source").value == pytest.approx(0.075)


@pytest.mark.parametrize("group, name", SINGLE_ROWS)
@pytest.mark.parametrize("margin_mv, missed", [(49, True), (50, False)])
def test_a_margin_just_under_50_mv_is_a_miss(group, name, margin_mv, missed):
    design, ops = made()
    row = row_of(sizing.headroom(design, ops, TT), group, name)
    wanted = margin_mv / 1000
    if (group, name) in TRACKING:
        design = replace(design, reference=wanted)
    else:
        key = tuple(row.device.split("."))
        ops[key] = replace(ops[key], vdsat=ops[key].vdsat + row.value - wanted)
    row = row_of(sizing.headroom(design, ops, TT), group, name)
    assert row.value == pytest.approx(wanted, abs=1e-12)
    assert row.missed is missed
    results = {"tt": {"headroom": sizing.headroom(design, ops, TT)}}
    listed = [(found.group, found.name) for _, found in sizing.misses(results)]
    assert ((group, name) in listed) is missed


# the output ends: two devices in series, each with its own 50 mV

@pytest.mark.parametrize("corner, name, allowed", [
    (FF_HOT, "sink and ncascode at output low", 0.285),
    (SS_COLD, "sink and ncascode at output low", 0.285),
    (SS_COLD, "source and pcascode at output high", 0.405),
])
@pytest.mark.parametrize("past, missed", [(0.001, True), (0.0, False), (-0.001, False)])
def test_output_ends_just_past_their_row(corner, name, allowed, past, missed):
    design, ops = made()
    lower = ("main", "sink") if "sink" in name else ("main", "source")
    upper = ("main", "ncascode") if "sink" in name else ("main", "pcascode")
    # unequal shares, so the row adds the two rather than doubling one
    ops[lower] = replace(ops[lower], vdsat=0.6 * allowed + past)
    ops[upper] = replace(ops[upper], vdsat=0.4 * allowed)
    row = row_of(sizing.headroom(design, ops, corner), "main", name)
    assert row.vdsat == pytest.approx(allowed + past)
    assert row.available == pytest.approx(allowed)
    assert row.missed is missed
    listed = [(found.group, found.name) for _, found in
              sizing.misses({corner.name: {"headroom": sizing.headroom(design, ops, corner)}})]
    assert (("main", name) in listed) is missed


def test_output_high_row_is_wider_where_the_supply_is():
    design, ops = made()
    rows = {corner.name: row_of(sizing.headroom(design, ops, corner), "main", "source and pcascode at output high")
            for corner in (TT, SS_COLD, FF_HOT)}
    assert rows["ss_cold"].available == pytest.approx(0.405)
    assert rows["tt"].available == pytest.approx(0.585)
    assert rows["ff_hot"].available == pytest.approx(0.765)


def test_margin_sign():
    assert Margin("main", "tail", "main.tail", 0.30, 0.25).value == pytest.approx(0.05)
    assert not Margin("main", "tail", "main.tail", 0.30, 0.25).missed
    assert Margin("main", "tail", "main.tail", 0.25, 0.30).missed


# worst corner

@pytest.mark.parametrize("values, lowest, corner", [
    ({"tt": 0.080, "ss_cold": 0.060, "ff_hot": 0.070}, True, "ss_cold"),
    ({"tt": 0.060, "ss_cold": 0.080, "ff_hot": 0.070}, True, "tt"),
    ({"tt": 97.0, "ss_cold": 82.0, "ff_hot": 112.0}, False, "ff_hot"),
    ({"tt": 112.0, "ss_cold": 82.0, "ff_hot": 97.0}, False, "tt"),
])
def test_worst_corner_in_either_order(values, lowest, corner):
    assert sizing.worst(values, lowest=lowest) == (corner, values[corner])


def test_worst_of_nothing_fails():
    with pytest.raises(SizingError):
        sizing.worst({})


def test_report_marks_the_worst_corner_of_a_row(committed):
    design, results, limits = committed
    for swap in (False, True):
        changed = {name: dict(result) for name, result in results.items()}
        rows = {name: list(result["headroom"]) for name, result in results.items()}
        first, second = ("tt", "ff_hot") if swap else ("ff_hot", "tt")
        rows[first][0] = replace(rows[first][0], available=rows[first][0].vdsat + 0.051)
        rows[second][0] = replace(rows[second][0], available=rows[second][0].vdsat + 0.049)
        for name in changed:
            changed[name]["headroom"] = rows[name]
        out = io.StringIO()
        sizing.report(design, changed, limits, out)
        line = next(text for text in out.getvalue().splitlines() if text.strip().startswith("main      tail"))
        assert line.split()[-2:] == [second, "MISS"]
        assert f"miss: main tail at {second}, 49.0 mV" in out.getvalue()


# equations against paper figures

def test_settling_budget_on_paper():
    budget = sizing.settling_budget(4e-12, 1e-12, 0.0, 0.0, 5e-3, 500e-6, 0.1)
    assert budget["beta"] == pytest.approx(0.2)
    load = sizing.LOAD + sizing.CMFB_CAP + 0.8e-12
    assert budget["load_f"] == pytest.approx(load)
    assert budget["tau_s"] == pytest.approx(load / (0.2 * 5e-3))
    slew = sizing.RESIDUE * load / 500e-6
    assert budget["tau_allowed_s"] == pytest.approx((22e-9 - slew) / math.log(1000))


def test_slower_settling_leaves_more_error():
    fast = sizing.settling_budget(4e-12, 1e-12, 0.0, 0.0, 5e-3, 500e-6, 0.1)
    slow = sizing.settling_budget(4e-12, 1e-12, 0.0, 0.0, 2.5e-3, 500e-6, 0.1)
    assert slow["tau_s"] == pytest.approx(2 * fast["tau_s"])
    assert slow["error_pct"] > 100 * fast["error_pct"]


def test_flicker_integral():
    assert sizing.flicker_integral(1e8, 1.0) == pytest.approx(1e3 * math.log(1e5))
    assert sizing.flicker_integral(1e8, 0.84) == pytest.approx(1e3 * ((1e5) ** 0.16 - 1) / 0.16)
    assert sizing.flicker_integral(1e8, 0.84) > 2.5 * sizing.flicker_integral(1e8, 1.0)


def test_output_conductance_rises_towards_the_saturation_edge():
    op = made_point(NMOS, 1.0, 0.7, 0.1, gds=1e-5)
    assert sizing.output_conductance(op, 0.8) == 1e-5
    assert sizing.output_conductance(op, 0.2) == pytest.approx(1e-5 * 0.4 / 0.1)


def test_body_effect_by_length():
    assert sizing.body_shift(Part(NMOS, 0.5, 1e-6, 1.0), 0.0) == 0.0
    short, long = Part(PMOS, 0.15, 1e-6, 1.0), Part(PMOS, 2.0, 1e-6, 1.0)
    assert sizing.body_shift(long, 0.3) > sizing.body_shift(short, 0.3) > 0


def test_noise_terms_add_in_power(committed):
    design, results, limits = committed
    for result in results.values():
        noise = result["noise"]
        main = math.sqrt(noise["ktc_uv"] ** 2 + noise["thermal_uv"] ** 2 + noise["flicker_uv"] ** 2)
        total = math.sqrt(main ** 2 + noise["pbooster_uv"] ** 2 + noise["nbooster_uv"] ** 2)
        assert noise["main_uv"] == pytest.approx(main)
        assert noise["total_uv"] == pytest.approx(total)
        assert noise["margin_uv"] == pytest.approx(limits.noise_uv - total)
        assert noise["row_margin_uv"] == pytest.approx(sizing.OTA_NOISE_ROW_UV - total)


# booster noise

def flat(density):
    return lambda frequency: density


def single_pole_closed_form(density, node_conductance, node_cap, gm, beta, load, booster_hz, start, stop):
    """The same integral for a single-pole booster on a node without a pole of its own, in a loop with
    one pole. |G + jwC|^2 is G^2 + w^2 C^2, so the two parts integrate apart, from the antiderivatives of
    1/((w^2 + a^2)(w^2 + b^2)) and of w^2/((w^2 + a^2)(w^2 + b^2))."""
    a, b = 2 * math.pi * booster_hz, beta * gm / load
    flat_part = lambda w: (math.atan(w / b) / b - math.atan(w / a) / a) / (a * a - b * b)
    rising_part = lambda w: (a * math.atan(w / a) - b * math.atan(w / b)) / (a * a - b * b)
    span = lambda antiderivative: antiderivative(2 * math.pi * stop) - antiderivative(2 * math.pi * start)
    weight = 2 * density * a * a * b * b / (beta * gm) ** 2 / (2 * math.pi)
    return weight * (node_conductance ** 2 * span(flat_part) + node_cap ** 2 * span(rising_part))


@pytest.mark.parametrize("node_conductance", [0.0, 0.3e-3])
@pytest.mark.parametrize("booster_hz", [60e6, 200e6, 900e6])
def test_booster_noise_against_the_single_pole_closed_form(booster_hz, node_conductance):
    density, node_cap, gm, beta, load = 1e-16, 0.4e-12, 5.8e-3, 0.19, 1.9e-12
    found = sizing.booster_noise(flat(density), node_conductance, node_cap, gm, beta, load, {}, booster_hz, 1e18)
    expected = single_pole_closed_form(density, node_conductance, node_cap, gm, beta, load, booster_hz, 1e3, 10e9)
    assert found == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("node_conductance", [0.1e-3, 0.3e-3])
def test_node_conductance_adds_as_the_closed_form_says(node_conductance):
    # a conductance just past the given one moves the term by the closed form's G^2 part alone
    density, node_cap, gm, beta, load, booster_hz = 1e-16, 0.4e-12, 5.8e-3, 0.19, 1.9e-12, 200e6
    term = lambda conductance: sizing.booster_noise(flat(density), conductance, node_cap, gm, beta, load, {},
                                                    booster_hz, 1e18)
    closed = lambda conductance: single_pole_closed_form(density, conductance, node_cap, gm, beta, load,
                                                         booster_hz, 1e3, 10e9)
    step = 0.01 * node_conductance
    assert term(node_conductance + step) > term(node_conductance)
    assert term(node_conductance + step) - term(node_conductance) == pytest.approx(
        closed(node_conductance + step) - closed(node_conductance), rel=0.02)


def test_zero_conductance_leaves_the_capacitive_path():
    gm, beta, load = 5.8e-3, 0.19, 1.9e-12
    for frequency in (1e3, 1e6, 1e8, 1e9):
        s = 2j * math.pi * frequency
        unity, own = 2 * math.pi * 200e6, 2 * math.pi * 1.2e9
        node = unity * own / (s * s + s * own + unity * own)
        amplifier = gm / (s * load) / (1 + s / (2 * math.pi * 1.5e9))
        expected = s * 0.4e-12 * node / (s * load * (1 + beta * amplifier))
        found = sizing.booster_transfer(0.0, 0.4e-12, gm, beta, load, {"fold_hz": 1.5e9}, 200e6, 1.2e9, frequency)
        assert found == pytest.approx(expected, rel=1e-12)


def test_node_conductance_reaches_the_output_at_low_frequency_over_beta_gm():
    # well below every pole the loop holds the output at G v/(beta gm)
    gm, beta, load, conductance = 5.8e-3, 0.19, 1.9e-12, 0.25e-3
    found = sizing.booster_transfer(conductance, 0.4e-12, gm, beta, load, {"fold_hz": 1.5e9}, 200e6, 1.2e9, 1e3)
    assert abs(found) == pytest.approx(conductance / (beta * gm), rel=1e-4)


def test_booster_noise_grows_with_the_booster_bandwidth_and_the_node():
    arguments = dict(density=flat(1e-16), node_conductance=0.0, node_cap=0.4e-12, gm=5.8e-3, beta=0.19,
                     load=1.9e-12, found_poles={}, node_hz=1e18)
    base = sizing.booster_noise(booster_hz=200e6, **arguments)
    assert sizing.booster_noise(booster_hz=400e6, **arguments) > 1.5 * base
    assert sizing.booster_noise(booster_hz=200e6, **{**arguments, "node_cap": 0.8e-12}) == pytest.approx(4 * base)


def test_booster_density_on_paper():
    design, ops = made()
    kt = sizing.BOLTZMANN * 300.15
    for key in list(ops):
        ops[key] = replace(ops[key], flicker=1e-30)
    ops[("pbooster", "input")] = replace(ops[("pbooster", "input")], gm=200e-6, gamma=1.5)
    ops[("pbooster", "source")] = replace(ops[("pbooster", "source")], gm=100e-6, gamma=1.0)
    ops[("pbooster", "sink")] = replace(ops[("pbooster", "sink")], gm=50e-6, gamma=2.0)
    # each input device alone gives 4 kT gamma / gm; the other roles add 100/200 and 100/200 of it
    single = 4 * kt * 1.5 / 200e-6
    expected = 2 * single * (1 + (1.0 * 100e-6 + 2.0 * 50e-6) / (1.5 * 200e-6))
    assert sizing.booster_density(ops, "pbooster", TT, 1e8) == pytest.approx(expected, rel=1e-6)


# drain capacitance per um

def widened():
    """The made design with a width of its own for every part."""
    design, ops = made()
    for index, key in enumerate(ops):
        part = replace(design.parts[key], w=10.0 + index)
        design.parts[key] = part
        ops[key] = replace(ops[key], part=part)
    return design, ops


def test_node_caps_move_by_the_drain_widths_times_the_difference():
    design, ops = widened()
    parts = design.parts
    base = sizing.node_caps(design, ops)
    assert base == sizing.node_caps(design, ops, sizing.DRAIN_CAP_PER_UM)
    for step in (0.3e-15, -0.4e-15):
        moved = sizing.node_caps(design, ops, sizing.DRAIN_CAP_PER_UM + step)
        assert moved["fold"] - base["fold"] == pytest.approx(step * (parts[("main", "pair")].w
                                                                     + parts[("main", "source")].w), rel=1e-9)
        assert moved["sink"] - base["sink"] == pytest.approx(step * parts[("main", "sink")].w, rel=1e-9)


def test_held_nodes_take_the_gds_below_and_leave_out_the_followed_gates():
    design, ops = widened()
    level = sizing.levels(design, ops, TT)
    held, caps = sizing.held_nodes(design, ops, level), sizing.node_caps(design, ops)
    share = sizing.GATE_SOURCE_SHARE
    source = sizing.output_conductance(ops[("main", "source")], level["vdd"] - level["fold"])
    pair = sizing.output_conductance(ops[("main", "pair")], level["fold"] - level["tail"])
    sink = sizing.output_conductance(ops[("main", "sink")], level["sink_top"])
    assert held["fold"][0] == pytest.approx(source + pair, rel=1e-12)
    assert held["sink"][0] == pytest.approx(sink, rel=1e-12)
    for node, cascode, group in (("fold", "pcascode", "pbooster"), ("sink", "ncascode", "nbooster")):
        followed = share * ops[("main", cascode)].cgg + share / 2 * ops[(group, "input")].cgg
        assert held[node][1] == pytest.approx(caps[node] - followed, rel=1e-12)


@pytest.mark.parametrize("key, node, kept", [
    (("main", "pcascode"), "fold", 1 - sizing.GATE_SOURCE_SHARE),
    (("pbooster", "input"), "fold", 1 - sizing.GATE_SOURCE_SHARE / 2),
    (("main", "ncascode"), "sink", 1 - sizing.GATE_SOURCE_SHARE),
    (("nbooster", "input"), "sink", 1 - sizing.GATE_SOURCE_SHARE / 2),
])
def test_a_followed_gate_moves_the_pole_in_full_and_the_held_node_in_part(key, node, kept):
    design, ops = widened()
    level = sizing.levels(design, ops, TT)
    before, poles_before = sizing.held_nodes(design, ops, level)[node], sizing.node_caps(design, ops)[node]
    ops[key] = replace(ops[key], cgg=ops[key].cgg + 100e-15)
    after, poles_after = sizing.held_nodes(design, ops, level)[node], sizing.node_caps(design, ops)[node]
    assert poles_after - poles_before == pytest.approx(100e-15, rel=1e-9)
    assert after[1] - before[1] == pytest.approx(kept * 100e-15, rel=1e-9)
    assert after[0] == before[0]


@pytest.mark.parametrize("role, node", [("source", "fold"), ("pair", "fold"), ("sink", "sink")])
def test_held_node_conductance_follows_the_gds_below(role, node):
    design, ops = widened()
    level = sizing.levels(design, ops, TT)
    before = sizing.held_nodes(design, ops, level)
    ops[("main", role)] = replace(ops[("main", role)], gds=2 * ops[("main", role)].gds)
    after = sizing.held_nodes(design, ops, level)
    other = "sink" if node == "fold" else "fold"
    assert after[node][0] > before[node][0]
    assert after[other] == before[other]


def test_output_cap_moves_by_the_cascode_drains():
    design, _ = widened()
    widths = design.parts[("main", "pcascode")].w + design.parts[("main", "ncascode")].w
    assert sizing.output_cap(design) == pytest.approx(sizing.DRAIN_CAP_PER_UM * widths)
    assert sizing.output_cap(design, 0.45e-15) == pytest.approx(0.45e-15 * widths)


@pytest.mark.parametrize("group, outputs", [("pbooster", ("cascode", "sink")), ("nbooster", ("input", "load"))])
def test_booster_load_moves_by_its_output_drains(group, outputs):
    design, ops = widened()
    level = sizing.levels(design, ops, TT)
    base, follow = sizing.booster_load(design, ops, level, TT, group)
    moved, moved_follow = sizing.booster_load(design, ops, level, TT, group, sizing.DRAIN_CAP_PER_UM + 0.2e-15)
    assert moved - base == pytest.approx(0.2e-15 * sum(design.parts[(group, role)].w for role in outputs), rel=1e-9)
    assert moved_follow == follow
    bandwidth = sizing.booster_bandwidth(design, ops, level, TT, group, sizing.DRAIN_CAP_PER_UM + 0.2e-15)
    assert bandwidth == pytest.approx(ops[(group, "input")].gm * follow / (2 * math.pi * moved))


def test_noise_budget_takes_the_drain_capacitance_to_every_node(committed):
    design, results, limits = committed
    corner, array = limits.corners["tt"], sizing.load_array()
    ops = sizing.operating_points(devices.load(), design, "tt")
    assert sizing.noise_budget(design, ops, corner, array, limits)[0] == results["tt"]["noise"]

    drain_cap = 0.45e-15
    noise, settle, caps = sizing.noise_budget(design, ops, corner, array, limits, drain_cap=drain_cap)
    pair = ops[("main", "pair")]
    expected = sizing.settling_budget(caps["cs_f"], caps["cf_f"], caps["cp_f"], sizing.output_cap(design, drain_cap),
                                      pair.gm, design.parts[("main", "source")].current, limits.settle_pct)
    assert settle == expected
    level = sizing.levels(design, ops, corner)
    held, found_poles = sizing.held_nodes(design, ops, level, drain_cap), sizing.poles(design, ops, drain_cap)
    for group, node, pole in (("pbooster", "fold", "fold_hz"), ("nbooster", "sink", "sink_hz")):
        term = sizing.booster_noise(lambda frequency: sizing.booster_density(ops, group, corner, frequency),
                                    *held[node], pair.gm, settle["beta"], settle["load_f"], found_poles,
                                    sizing.booster_bandwidth(design, ops, level, corner, group, drain_cap),
                                    found_poles[pole])
        assert noise[f"{group}_uv"] == pytest.approx(1e6 * math.sqrt(term) * caps["cf_f"] / caps["cs_f"], rel=1e-12)
    assert noise["ktc_uv"] == results["tt"]["noise"]["ktc_uv"]


@pytest.mark.parametrize("pbooster, nbooster, noisier", [(40.0, 30.0, "pbooster"), (30.0, 40.0, "nbooster")])
def test_the_noisier_booster_grows_first_in_either_order(pbooster, nbooster, noisier):
    assert sizing.noisier_booster({"pbooster_uv": pbooster, "nbooster_uv": nbooster}) == noisier


def test_compensation_is_a_square_mim_of_at_least_the_wanted_capacitance():
    assert sizing.mim_side(0.0) == 0.0 and sizing.mim_capacitance(0.0) == 0.0
    side = sizing.mim_side(140e-15)
    assert sizing.mim_capacitance(side) >= 140e-15
    assert sizing.mim_capacitance(side - sizing.MIM_STEP) < 140e-15
    assert sizing.mim_side(1e-15) == sizing.MIM_MIN_SIDE
    assert sizing.compensation_record(0.0) == 0
    entry = sizing.compensation_record(sizing.mim_capacitance(side))
    assert entry["w"] == entry["l"] == side


def test_sampled_noise_on_paper(committed):
    design, results, limits = committed
    caps = results["tt"]["capacitors"]
    kt = sizing.BOLTZMANN * 300.15
    expected = 1e6 * math.sqrt(2 * kt * (caps["cs_f"] + caps["cf_f"] + caps["cp_f"]) / caps["cs_f"] ** 2)
    assert results["tt"]["noise"]["ktc_uv"] == pytest.approx(expected)
    assert 40 < expected < 60


# the committed sizing

def test_committed_record_is_what_make_hand_writes(committed):
    design, results, limits = committed
    assert json.loads(RECORD.read_text()) == json.loads(json.dumps(sizing.record(design, results)))


def test_record_holds_every_role_and_every_corner(committed):
    design, results, limits = committed
    found = sizing.record(design, results)
    assert set(found["main"]) == {"pair", "tail", "source", "pcascode", "ncascode", "sink"}
    assert set(found["pbooster"]) == {"input", "tail", "source", "cascode", "sink"}
    assert set(found["nbooster"]) == {"input", "tail", "load"}
    assert set(found["figures"]) == {"tt", "ss_cold", "ff_hot"}
    for figures in found["figures"].values():
        assert len(figures["margins_mv"]) == len(ROWS)
        assert set(figures["noise_uv"]) == {"ktc_uv", "thermal_uv", "flicker_uv", "pbooster_uv", "nbooster_uv",
                                            "total_uv"}
        assert set(figures["booster_hz"]) == {"pbooster", "nbooster"}
    assert found["source_tail_ratio"] >= sizing.SOURCE_RATIO
    assert found["core_current_ma"] == pytest.approx(1e3 * sizing.supply_current(design), abs=1e-3)


def test_mirrored_tails_keep_the_density_of_their_gate_partner(committed):
    design, results, limits = committed
    parts = design.parts
    assert parts[("pbooster", "tail")].density == pytest.approx(parts[("main", "tail")].density)
    assert parts[("pbooster", "tail")].l == parts[("main", "tail")].l
    assert parts[("nbooster", "tail")].density == pytest.approx(parts[("main", "source")].density)
    assert parts[("nbooster", "tail")].l == parts[("main", "source")].l


def test_widths_split_into_fingers_on_the_grid(committed):
    design, results, limits = committed
    for (group, role), part in design.parts.items():
        finger_nm = 1000 * part.w / part.fingers
        assert abs(finger_nm - round(finger_nm / 5) * 5) < 1e-6, f"{group}.{role}"
        assert part.w / part.fingers <= sizing.FINGER_MAX + 1e-9
    assert design.parts[("main", "pair")].fingers % 4 == 0


# inputs that must fail

def test_missing_table_fails(tmp_path):
    with pytest.raises(SizingError, match="cannot read the device table"):
        sizing.run(tmp_path / "absent.csv")


def test_garbled_table_fails(tmp_path):
    text = TABLE.read_text().splitlines()
    text[5] = text[5].replace(",", ";", 3)
    path = tmp_path / "table.csv"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(SizingError, match="device table"):
        sizing.run(path)


def test_table_without_a_planned_length_fails(tmp_path):
    lines = TABLE.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(("tt,pfet_01v8,2,", "ss_cold,pfet_01v8,2,",
                                                           "ff_hot,pfet_01v8,2,"))]
    assert len(kept) < len(lines)
    path = tmp_path / "table.csv"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(SizingError, match="pfet_01v8 L = 2 um"):
        sizing.run(path)


def test_make_hand_fails_and_writes_nothing_on_a_bad_table(tmp_path, capsys):
    record = tmp_path / "ota_start.json"
    assert sizing.main(["--table", str(tmp_path / "absent.csv"), "--record", str(record)]) == 1
    assert not record.exists()
    assert "sizing: device table" in capsys.readouterr().err


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('name = "settling"', 'name = "settle"'), "no max for the row settling"),
    (lambda text: text.replace('name = "ss_cold"', 'name = "slow"'), "no corner ss_cold"),
    (lambda text: text.replace("vdd = 1.62", 'vdd = "low"'), "incomplete"),
    (lambda text: text + "\n[[corner\n", "cannot read the limits"),
])
def test_broken_limits_fail(tmp_path, edit, message):
    path = tmp_path / "limits.toml"
    path.write_text(edit((ROOT / "signoff" / "frontend.limits.toml").read_text()))
    with pytest.raises(SizingError, match=message):
        sizing.load_limits(path)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("group,cpc,sump", "group,cpx,sumx"), "lacks the Cf group"),
    (lambda text: text.replace("ground,sump,,,57.33", "ground,sump,,,five"), "unread row"),
    (lambda text: "", "lacks"),
])
def test_broken_array_fails(tmp_path, edit, message):
    path = tmp_path / "caps.csv"
    path.write_text(edit(sizing.ARRAY_CAPS.read_text()))
    with pytest.raises(SizingError, match=message):
        sizing.load_array(path)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SizingError, match="PDK_ROOT"):
        sizing.mim_scale("high")
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(SizingError, match="no capacitor parameters"):
        sizing.mim_scale("high")


def test_capacitor_corners_follow_the_kit():
    assert sizing.mim_scale("nom") == 1.0
    assert sizing.mim_scale("high") == pytest.approx(2.23 * 7.845 ** 2 / (2 * 7.75 ** 2))
    assert sizing.mim_scale("low") == pytest.approx(1.78 * 7.655 ** 2 / (2 * 7.75 ** 2))


@pytest.mark.parametrize("figure, value, missed", [
    ("noise", 150.1, True), ("noise", 150.0, False),
    ("ota noise", 135.1, True), ("ota noise", 135.0, False),
    ("settling", 0.1001, True), ("settling", 0.1, False),
    ("dc gain", 69.9, True), ("dc gain", 70.0, False),
])
def test_a_budget_just_past_its_limit_is_a_miss(committed, figure, value, missed):
    design, results, limits = committed
    changed = {name: {key: (dict(item) if isinstance(item, dict) else item) for key, item in result.items()}
               for name, result in results.items()}
    target = changed["ss_cold"]
    for name in changed:
        changed[name]["noise"]["total_uv"] = 100.0
    if figure in ("noise", "ota noise"):
        target["noise"]["total_uv"] = value
    elif figure == "settling":
        target["settling"]["error_pct"] = value
    else:
        target["gain"]["dc_gain_db"] = value
    # 150 uV is past the 135 uV row as well, so each case reads its own figure
    found = [miss for miss in sizing.budget_misses(changed, limits) if miss[1] == figure]
    assert found == ([("ss_cold", figure, found[0][2])] if missed else [])


def test_committed_sizing_has_no_headroom_miss(committed):
    design, results, limits = committed
    assert sizing.misses(results) == []
    assert sizing.window_misses(results) == []
    assert sizing.design_misses(design) == []


def test_committed_sizing_meets_every_budget(committed):
    design, results, limits = committed
    assert [miss for miss in sizing.budget_misses(results, limits) if miss[1] != "ota noise"] == []


@pytest.mark.xfail(strict=True, reason="the hand main devices alone give 131 uV with kT/C at ff_hot, so the "
                                       "boosters within the 2.2 mA core current leave 136.3 uV against the 135 uV "
                                       "ota_step row; listed as open:miss:hand_ota_noise_ff_hot")
def test_committed_sizing_meets_the_ota_noise_row(committed):
    design, results, limits = committed
    assert [miss for miss in sizing.budget_misses(results, limits) if miss[1] == "ota noise"] == []


@pytest.mark.parametrize("ratio, missed", [(1.099, True), (1.1, False)])
def test_sources_just_under_the_tail_ratio_are_a_miss(committed, ratio, missed):
    design, results, limits = committed
    parts = dict(design.parts)
    tail = parts[("main", "tail")]
    parts[("main", "source")] = replace(parts[("main", "source")], current=ratio * tail.current)
    found = [miss for miss in sizing.design_misses(replace(design, parts=parts)) if miss[1] == "source ratio"]
    assert bool(found) is missed


@pytest.mark.parametrize("extra, missed", [(1e-6, True), (-1e-6, False)])
def test_core_current_just_past_its_goal_is_a_miss(committed, extra, missed):
    design, results, limits = committed
    parts = dict(design.parts)
    source = parts[("main", "source")]
    # the core draws both sides' sources, so half the excess a side
    step = (sizing.CORE_CURRENT_GOAL - sizing.supply_current(design) + extra) / 2
    parts[("main", "source")] = replace(source, current=source.current + step)
    found = [miss for miss in sizing.design_misses(replace(design, parts=parts)) if miss[1] == "core current"]
    assert bool(found) is missed


@pytest.mark.parametrize("booster_mhz, missed", [(99.0, True), (101.0, False), (999.0, False), (1001.0, True)])
def test_booster_just_outside_its_window_is_a_miss(committed, booster_mhz, missed):
    design, results, limits = committed
    changed = {name: dict(result) for name, result in results.items()}
    for name in changed:
        changed[name]["ugf_hz"] = 80e6
        changed[name]["poles"] = {"fold_hz": 1.2e9, "sink_hz": 1.0e9}
        changed[name]["booster_hz"] = {"pbooster": 200e6, "nbooster": 200e6}
    changed["ff_hot"]["ugf_hz"] = 100e6
    changed["ff_hot"]["poles"] = {"fold_hz": 1.0e9, "sink_hz": 2.0e9}
    changed["ff_hot"]["booster_hz"] = {"pbooster": 200e6, "nbooster": booster_mhz * 1e6}
    found = sizing.window_misses(changed)
    assert found == ([("ff_hot", "nbooster window", found[0][2])] if missed else [])


def test_mirror_is_the_longest_that_keeps_its_pole_above_twice_the_booster(committed):
    design, results, limits = committed
    table = devices.load()
    target = design.choices["booster_target_hz"]
    lengths = sorted({key[2] for key in table.curves if key[1] == NMOS})

    def pole(length):
        op = sizing.point(table, Part(NMOS, length, 10e-6, 2.0).sized(), "tt")
        return op.gm / (2 * math.pi * 2 * op.cgg)

    chosen = design.parts[("pbooster", "sink")].l
    assert pole(chosen) >= 2 * target
    longer = [length for length in lengths if length > chosen]
    assert longer and pole(longer[0]) < 2 * target
    with pytest.raises(SizingError, match="mirror pole"):
        sizing.choose_mirror(table, Part(NMOS, None, None, 2.0), 1e12)
