import io
import json
import math
from dataclasses import replace
from pathlib import Path

import pytest

from kadcell import sizing
from kadcell.sizing import NMOS, PMOS, Corner, Design, Margin, Part, Point, SizingError

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "design" / "device_table.csv"
RECORD = ROOT / "design" / "ota_start.json"

TT = Corner("tt", "tt", 1.8, 27.0)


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


ROWS = [
    ("main", "tail"), ("main", "pair"), ("main", "source"), ("main", "pcascode at output high"),
    ("main", "ncascode at output low"), ("main", "sink"),
    ("pbooster", "output floor"), ("pbooster", "output ceiling"), ("pbooster", "tail"), ("pbooster", "input"),
    ("pbooster", "source"), ("pbooster", "diode cascode"),
    ("nbooster", "output ceiling"), ("nbooster", "output floor"), ("nbooster", "tail"), ("nbooster", "diode input"),
]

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


@pytest.mark.parametrize("group, name", ROWS)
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
        total = math.sqrt(noise["ktc_uv"] ** 2 + noise["thermal_uv"] ** 2 + noise["flicker_uv"] ** 2)
        assert noise["total_uv"] == pytest.approx(total)
        assert noise["margin_uv"] == pytest.approx(limits.noise_uv - total)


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
        assert set(figures["noise_uv"]) == {"ktc_uv", "thermal_uv", "flicker_uv", "total_uv"}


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
    ("settling", 0.1001, True), ("settling", 0.1, False),
    ("dc gain", 69.9, True), ("dc gain", 70.0, False),
])
def test_a_budget_just_past_its_limit_is_a_miss(committed, figure, value, missed):
    design, results, limits = committed
    changed = {name: {key: (dict(item) if isinstance(item, dict) else item) for key, item in result.items()}
               for name, result in results.items()}
    target = changed["ss_cold"]
    if figure == "noise":
        target["noise"]["total_uv"] = value
    elif figure == "settling":
        target["settling"]["error_pct"] = value
    else:
        target["gain"]["dc_gain_db"] = value
    found = sizing.budget_misses(changed, limits)
    assert found == ([("ss_cold", figure, found[0][2])] if missed else [])


def test_committed_sizing_has_no_miss(committed):
    design, results, limits = committed
    assert sizing.misses(results) == []
    assert sizing.budget_misses(results, limits) == []


def test_mirror_is_the_longest_that_keeps_its_pole_above_twice_the_booster(committed):
    design, results, limits = committed
    table = sizing.devices.load()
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
