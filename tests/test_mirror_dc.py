import subprocess
import sys
from pathlib import Path

import pytest

from kadcell import catalog
from kadcell.cascode_mirror import CascodeMirror

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mirror_dc"
sys.path.insert(0, str(ROOT / "benches"))

import mirror_dc  # noqa: E402
from mirror_dc import BenchError  # noqa: E402

ONE_TO_ONE = CascodeMirror("one_to_one", "n", [1, 1], mirror_w=1.0, mirror_l=1.0, cascode_w=1.0, cascode_l=0.5)
TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27.0}


def case_text():
    return (CASES / "one_to_one.spice").read_text()


def printed(names, skip=None, value="1.5e-05"):
    return "\n".join(f"{name} = {value}" for name in names if name != skip) + "\n"


def test_stacks_pair_each_cascode_with_its_mirror():
    stacks = mirror_dc.read_stacks(case_text(), ONE_TO_ONE)
    assert [(s.cascode, s.mirror) for s in stacks["in"]] == [("X0", "X1"), ("X2", "X3")]
    assert [(s.cascode, s.mirror) for s in stacks["out1"]] == [("X4", "X5"), ("X6", "X7")]


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("X6 n4 vcasc out1", "X6 n4 vss out1"), "out1 has 1 stacks, the ratio list asks for 2"),
    (lambda t: t.replace("Cw1 out1 vss 0.8e-15", "L1 out1 vss 1n"), "unread netlist line 'L1 out1 vss 1n'"),
    (lambda t: t.replace("Cw1 out1 vss 0.8e-15", "X9 n3 in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1"),
     "stands on 2 mirror devices"),
    (lambda t: t.replace("X5 n3 in vss vss", "X5 n3 in n5 vss"), "stands on 0 mirror devices"),
    (lambda t: t.replace("X1 n1 in vss vss sky130_fd_pr__nfet_01v8", "X1 n1 in"), "unread netlist line"),
    (lambda t: "* nothing\n", "holds no device"),
])
def test_stacks_refuse_a_netlist_they_cannot_read(edit, message):
    with pytest.raises(BenchError, match=message):
        mirror_dc.read_stacks(edit(case_text()), ONE_TO_ONE)


def test_parse_reads_every_figure():
    stacks = mirror_dc.read_stacks(case_text(), ONE_TO_ONE)
    names = mirror_dc.expected_names(ONE_TO_ONE, stacks)
    values = mirror_dc.parse("Circuit: * mirror\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                             + printed(names), names)
    assert len(values) == len(names) == 1 + 1 + 2 * 4 + 4 + 1
    assert values["@m.x1.x4.msky130_fd_pr__nfet_01v8[gm]"] == 1.5e-05


@pytest.mark.parametrize("mangle, message", [
    (lambda text, names: printed(names, skip="rout_out1"), "1 figures missing, first rout_out1"),
    (lambda text, names: "", "figures missing"),
    (lambda text, names: text.replace("i(vout1) = 1.5e-05", "i(vout1) = 1.5e-0.5"), "garbled figure"),
    (lambda text, names: text.replace("v(in) = 1.5e-05", "v(in) = nan"), "garbled figure"),
    (lambda text, names: text.replace("v(in) = 1.5e-05", "v(in) = 1e999"), "v\\(in\\) is inf"),
    (lambda text, names: text + "rout_out1 = 2e6\n", "printed twice"),
    (lambda text, names: "Error: no such vector rout_out1\n" + text, "ngspice reported"),
    (lambda text, names: text + "doAnalyses: TRAN:  Timestep too small\n", "ngspice reported"),
    (lambda text, names: text + "Error on line 12 :\n", "ngspice reported"),
])
def test_parse_fails_on_missing_or_garbled_output(mangle, message):
    stacks = mirror_dc.read_stacks(case_text(), ONE_TO_ONE)
    names = mirror_dc.expected_names(ONE_TO_ONE, stacks)
    with pytest.raises(BenchError, match=message):
        mirror_dc.parse(mangle(printed(names), names), names)


def fake_values(cell, stacks, current, gm=1e-4, gds=1e-6, gmbs=2e-5, gds_mirror=2e-6, rout=1e8):
    model = "sky130_fd_pr__nfet_01v8"
    values = {"v(in)": 0.7, "i(vout1)": current, "rout_out1": rout}
    for stack in stacks["out1"]:
        for name, value in (("gm", gm), ("gds", gds), ("gmbs", gmbs)):
            values[mirror_dc.probe(stack.cascode, model, name).lower()] = value
        values[mirror_dc.probe(stack.mirror, model, "gds").lower()] = gds_mirror
        for device in (stack.cascode, stack.mirror):
            values[mirror_dc.probe(device, model, "vds").lower()] = 0.2
            values[mirror_dc.probe(device, model, "vdsat").lower()] = 0.1
    return values


def test_figures_against_hand_numbers():
    stacks = mirror_dc.read_stacks(case_text(), ONE_TO_ONE)
    bias = {"reference": 10e-6, "hold": {"out1": 0.385}}
    row, = mirror_dc.figures(ONE_TO_ONE, stacks, fake_values(ONE_TO_ONE, stacks, -10.1e-6), bias)
    assert row["error_pct"] == pytest.approx(1.0)
    # one stack: 1.2e-4 / (1e-6 * 2e-6) + 1e6 + 5e5 = 61.5 MOhm, two in parallel
    assert row["hand_mohm"] == pytest.approx(61.5 / 2)
    assert row["vdsat_sum_v"] == pytest.approx(0.2)
    assert row["cascode_margin_mv"] == pytest.approx(100) and row["mirror_margin_mv"] == pytest.approx(100)


def test_figures_catch_a_reversed_current():
    stacks = mirror_dc.read_stacks(case_text(), ONE_TO_ONE)
    bias = {"reference": 10e-6, "hold": {"out1": 0.385}}
    row, = mirror_dc.figures(ONE_TO_ONE, stacks, fake_values(ONE_TO_ONE, stacks, 10e-6), bias)
    assert row["error_pct"] == pytest.approx(-200)


def test_figures_refuse_a_dead_operating_point():
    stacks = mirror_dc.read_stacks(case_text(), ONE_TO_ONE)
    bias = {"reference": 10e-6, "hold": {"out1": 0.385}}
    with pytest.raises(BenchError, match="operating point"):
        mirror_dc.figures(ONE_TO_ONE, stacks, fake_values(ONE_TO_ONE, stacks, -10e-6, gds=0.0), bias)


def test_corners_come_from_the_locked_limits(tmp_path):
    corners = mirror_dc.load_corners()
    assert corners["ss_cold"] == {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40.0}
    assert set(corners) == {"tt", "ss_cold", "ff_hot"}
    broken = tmp_path / "limits.toml"
    broken.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(BenchError, match="incomplete"):
        mirror_dc.load_corners(broken)
    with pytest.raises(BenchError, match="cannot read"):
        mirror_dc.load_corners(tmp_path / "missing.toml")
    broken.write_text("")
    with pytest.raises(BenchError, match="names no corner"):
        mirror_dc.load_corners(broken)


def test_deck_holds_outputs_and_refuses_unknown_ones():
    stacks = mirror_dc.read_stacks(case_text(), ONE_TO_ONE)
    text, bias = mirror_dc.deck(ONE_TO_ONE, TT, CASES / "one_to_one.spice", stacks, hold={"out1": 0.3})
    assert "vout1 out1 0 dc 0.3 ac 0" in text
    assert "iref vdd in 1e-05" in text and "vcasc vcasc 0 0.95" in text
    assert text.splitlines()[0].startswith("* mirror_dc one_to_one at tt")
    with pytest.raises(BenchError, match="no output out7"):
        mirror_dc.deck(ONE_TO_ONE, TT, CASES / "one_to_one.spice", stacks, hold={"out7": 0.3})
    cold = {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40.0}
    assert "vcasc vcasc 0 1\n" in mirror_dc.deck(ONE_TO_ONE, cold, CASES / "one_to_one.spice", stacks)[0]
    pmos = CascodeMirror("p", "p", [1, 1], mirror_w=1.0, mirror_l=1.0, cascode_w=1.0, cascode_l=0.5)
    text, _ = mirror_dc.deck(pmos, cold, CASES / "one_to_one.spice", {"out1": [mirror_dc.Stack("X4", "X5")]})
    assert "vcasc vcasc 0 0.32\n" in text and "iref in 0 1e-05" in text
    odd = {"name": "nokit_corner", "process": "tt", "vdd": 1.8, "temp": 27.0}
    with pytest.raises(BenchError, match="no cascode bias for corner nokit_corner"):
        mirror_dc.deck(ONE_TO_ONE, odd, CASES / "one_to_one.spice", stacks)
    assert "vcasc vcasc 0 0.8\n" in mirror_dc.deck(ONE_TO_ONE, odd, CASES / "one_to_one.spice", stacks,
                                                    cascode=0.8)[0]


def test_missing_netlist_or_pdk_fails(monkeypatch, capsys):
    assert mirror_dc.main(["cascode_mirror_n", "--netlist", "build/none/{cell}.spice"]) == 2
    assert "no netlist" in capsys.readouterr().err
    assert mirror_dc.main(["nokit_mirror"]) == 2
    assert mirror_dc.main(["cascode_mirror_n", "--corners", "tt,nokit"]) == 2
    assert mirror_dc.main(["cascode_mirror_n", "--hold", "out1"]) == 2
    monkeypatch.delenv("PDK_ROOT", raising=False)
    stacks = mirror_dc.read_stacks(case_text(), ONE_TO_ONE)
    with pytest.raises(BenchError, match="PDK_ROOT"):
        mirror_dc.deck(ONE_TO_ONE, TT, CASES / "one_to_one.spice", stacks)


def test_case_mirror_in_ngspice(tmp_path):
    summary = mirror_dc.run(ONE_TO_ONE, TT, CASES / "one_to_one.spice", tmp_path, unit_current=2e-6)
    row, = summary["outputs"]
    assert abs(row["error_pct"]) < 1
    assert row["rout_mohm"] == pytest.approx(row["hand_mohm"], rel=0.25)
    assert (tmp_path / "deck.sp").is_file() and (tmp_path / "figures.json").is_file()


@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    """The stage's two mirrors built and extracted, and their ss_cold headroom runs."""
    names = ["cascode_mirror_n", "cascode_mirror_p"]
    built = subprocess.run([sys.executable, "-m", "kadcell.build", *names], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    extracted = subprocess.run(["signoff", "extract", "signoff/frontend.toml", *names], cwd=ROOT,
                               capture_output=True, text=True)
    assert extracted.returncode == 0, extracted.stdout + extracted.stderr
    folder = tmp_path_factory.mktemp("stage")
    netlists = {name: ROOT / "build" / "extracted" / f"{name}.spice" for name in names}
    cold = dict(mirror_dc.load_corners()["ss_cold"], name="ss_cold")

    # the NMOS output that feeds the PMOS input is held where that input sits, and the tail where
    # the input pair leaves it at vcmi = 1.0 V (a pair Vgs of 0.82 V)
    pmos = mirror_dc.run(catalog.find(names[1]), cold, netlists[names[1]], folder / "p_ss_cold")
    hold = {"out1": 0.18, "out4": round(pmos["vin"], 3)}
    nmos = mirror_dc.run(catalog.find(names[0]), cold, netlists[names[0]], folder / "n_ss_cold", hold=hold)
    return {"netlists": netlists, "folder": folder, "pmos": pmos, "nmos": nmos}


def outputs(summary):
    return {row["output"]: row for row in summary["outputs"]}


def test_stage_mirror_extracted_against_hand_and_schematic(stage, tmp_path):
    cell = catalog.find("cascode_mirror_n")
    layout = mirror_dc.run(cell, TT, stage["netlists"][cell.name], tmp_path / "extracted")
    schematic = mirror_dc.run(cell, TT, ROOT / "netlists" / f"{cell.name}.spice", tmp_path / "schematic")
    for row, again in zip(layout["outputs"], schematic["outputs"]):
        assert abs(row["error_pct"]) < 1
        assert row["current_ua"] == pytest.approx(again["current_ua"], rel=0.005)
        assert row["rout_mohm"] == pytest.approx(again["rout_mohm"], rel=0.1)
    sink = outputs(layout)["out2"]
    assert sink["rout_mohm"] == pytest.approx(sink["hand_mohm"], rel=0.25)


def test_sinks_fit_under_the_output_low_at_ss_cold(stage):
    for name in ("out2", "out3"):
        row = outputs(stage["nmos"])[name]
        assert row["held_v"] == 0.385
        assert row["vdsat_sum_v"] < 0.385
        assert min(row["cascode_margin_mv"], row["mirror_margin_mv"]) >= 50
        assert abs(row["error_pct"]) < 1


def test_pmos_sources_fit_above_the_output_high_at_ss_cold(stage):
    for row in stage["pmos"]["outputs"]:
        assert row["held_v"] == 1.115
        assert row["vdsat_sum_v"] < 0.5
        assert min(row["cascode_margin_mv"], row["mirror_margin_mv"]) >= 50
        assert abs(row["error_pct"]) < 1


def test_pmos_input_leaves_its_nmos_feed_room_at_ss_cold(stage):
    row = outputs(stage["nmos"])["out4"]
    assert row["held_v"] == pytest.approx(stage["pmos"]["vin"], abs=0.001)
    assert min(row["cascode_margin_mv"], row["mirror_margin_mv"]) >= 50
    assert abs(row["error_pct"]) < 1


@pytest.mark.xfail(strict=True, reason="a cascoded tail needs about 0.2 V of Vdsat and the input pair leaves "
                                       "0.18 V at ss_cold; listed as open:miss:tail_headroom")
def test_tail_fits_under_the_input_pair_at_ss_cold(stage):
    row = outputs(stage["nmos"])["out1"]
    assert row["held_v"] == 0.18
    assert min(row["cascode_margin_mv"], row["mirror_margin_mv"]) >= 50
