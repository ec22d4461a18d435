import math
import os
import re
import sys
from pathlib import Path

import pytest

from kadcell import catalog
from kadcell.cmfb import CC_UNITS, GATE_L, MIM, NMOS, PMOS, PORTS, Cmfb, CmfbError
from kadcell.ngspice import SimulationError
from kadcell.ota import read_record
from kadcell.switches import BootstrapSwitch

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlists" / "cmfb.spice"
CASES = ROOT / "tests" / "cases" / "cmfb"
DRIVEN = {"outp", "outn", "vocm", "vcm_bias"}
sys.path.insert(0, str(ROOT / "benches"))

import cmfb_refresh  # noqa: E402


def instances(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            words = [field for field in fields[1:] if "=" not in field]
            sizes = dict(field.split("=") for field in fields if "=" in field)
            found[fields[0][1:]] = {"nets": words[:-1], "cell": words[-1], "sizes": sizes}
    return found


@pytest.fixture(scope="module")
def netlist():
    return NETLIST.read_text()


def test_ports_in_order(netlist):
    header = [line for line in netlist.splitlines() if line.lower().startswith(".subckt")]
    assert header == [".subckt cmfb outp outn vocm vcm_bias vcmfb phi1 phi2 vdd vss"]
    assert PORTS == "outp outn vocm vcm_bias vcmfb phi1 phi2 vdd vss".split()


def test_committed_netlist_is_the_generated_one(netlist):
    assert netlist == catalog.find("cmfb").schematic().text("kadcell.build from kadcell/catalog.py")


def test_no_ideal_element(netlist):
    for line in netlist.splitlines():
        if not line.strip() or line.startswith("*") or line.lower().startswith((".subckt", ".ends")):
            continue
        assert line.startswith("X"), f"not a kit device or cell: {line}"
        cell = [field for field in line.split() if "=" not in field][-1]
        assert cell in (MIM, NMOS, PMOS) or cell in {entry.name for entry in catalog.CELLS}, line


@pytest.mark.parametrize("side, output", [("p", "outp"), ("n", "outn")])
def test_ccm_is_a_quarter_of_cc_by_units(netlist, side, output):
    found = instances(netlist)
    cc = [entry for name, entry in found.items() if name.startswith(f"cc_{side}")]
    ccm = [entry for name, entry in found.items() if name == f"ccm_{side}"]
    assert len(cc) == CC_UNITS == 4 and len(ccm) == 1
    unit = ccm[0]["sizes"]
    for entry in cc + ccm:
        assert entry["cell"] == MIM
        assert entry["sizes"] == unit
        assert "m" not in entry["sizes"]
    for entry in cc:
        assert entry["nets"] == ["vcmfb", output]


def test_cc_is_near_the_hand_allowance():
    sizes = cmfb_refresh.cell_sizes(catalog.find("cmfb"))
    assert 100e-15 <= sizes["cc"] <= 120e-15
    assert sizes["ccm"] * CC_UNITS == pytest.approx(sizes["cc"])


def test_every_switch_is_bootstrapped_on_a_driven_node_or_a_gate_on_vcmfb(netlist):
    found = instances(netlist)
    switches = {name: entry for name, entry in found.items() if entry["cell"] != MIM}
    boosted = {name: entry for name, entry in switches.items() if entry["cell"] not in (NMOS, PMOS)}
    assert len(boosted) == 6
    for name, entry in boosted.items():
        assert isinstance(catalog.find(entry["cell"]), BootstrapSwitch), name
        assert entry["nets"][0] in DRIVEN, name
        assert "vcmfb" not in entry["nets"], name
        assert entry["nets"][3:] == ["vdd", "vss"], name
    devices = {name for name, entry in switches.items() if entry["cell"] in (NMOS, PMOS)}
    assert devices == {"phi1_inv_n", "phi1_inv_p", "share_ctl_p_n", "share_ctl_p_p", "share_ctl_n_n",
                       "share_ctl_n_p"}


@pytest.mark.parametrize("side", ["p", "n"])
def test_transmission_gate_on_vcmfb(netlist, side):
    found = instances(netlist)
    cell = catalog.find("cmfb")
    nmos, pmos = found[f"share_ctl_{side}_n"], found[f"share_ctl_{side}_p"]
    assert nmos["cell"] == NMOS and nmos["nets"] == [f"ccm_ctl_{side}", "phi1", "vcmfb", "vss"]
    assert pmos["cell"] == PMOS and pmos["nets"] == [f"ccm_ctl_{side}", "phi1_bar", "vcmfb", "vdd"]
    assert float(nmos["sizes"]["w"]) == cell.gate_n and float(pmos["sizes"]["w"]) == cell.gate_p
    assert float(nmos["sizes"]["l"]) == float(pmos["sizes"]["l"]) == GATE_L == 0.15


def test_inverter_makes_the_complement_of_phi1(netlist):
    found = instances(netlist)
    assert found["phi1_inv_n"]["nets"] == ["phi1_bar", "phi1", "vss", "vss"]
    assert found["phi1_inv_p"]["nets"] == ["phi1_bar", "phi1", "vdd", "vdd"]
    users = [name for name, entry in found.items() if "phi1_bar" in entry["nets"]]
    assert sorted(users) == ["phi1_inv_n", "phi1_inv_p", "share_ctl_n_p", "share_ctl_p_p"]


@pytest.mark.parametrize("side, output", [("p", "outp"), ("n", "outn")])
def test_bootstrapped_switches_take_vin_from_the_driven_side(netlist, side, output):
    found = instances(netlist)
    plate_out, plate_ctl = f"ccm_out_{side}", f"ccm_ctl_{side}"
    assert found[f"share_out_{side}"]["nets"][:3] == [output, plate_out, "phi1"]
    assert found[f"charge_out_{side}"]["nets"][:3] == ["vocm", plate_out, "phi2"]
    assert found[f"charge_ctl_{side}"]["nets"][:3] == ["vcm_bias", plate_ctl, "phi2"]


BAD_WIDTHS = [
    (None, r"must be a positive number of um, not None"),
    ("2", r"must be a positive number of um, not '2'"),
    (math.nan, r"must be a positive number of um, not nan"),
    (True, r"must be a positive number of um, not True"),
    (-2.0, r"must be a positive number of um, not -2.0"),
    (2.001, r"= 2.001 um is off the 5 nm grid"),
    (0.415, r"= 0.415 um is outside 0.42 um to 20 um"),
    (20.005, r"= 20.005 um is outside 0.42 um to 20 um"),
]


@pytest.mark.parametrize("key", ["gate_n", "gate_p", "inverter_n", "inverter_p"])
@pytest.mark.parametrize("value, message", BAD_WIDTHS)
def test_bad_width_fails(key, value, message):
    with pytest.raises(CmfbError, match=f"{key} {message}"):
        Cmfb("bad", **{key: value})


@pytest.mark.parametrize("kwargs, message", [
    (dict(unit=None), r"unit must be a positive number of um, not None"),
    (dict(unit="3.6"), r"unit must be a positive number of um, not '3.6'"),
    (dict(unit=math.nan), r"unit must be a positive number of um, not nan"),
    (dict(unit=True), r"unit must be a positive number of um, not True"),
    (dict(unit=-3.6), r"unit must be a positive number of um, not -3.6"),
    (dict(unit=3.602), r"unit = 3.602 um is off the 5 nm grid"),
    (dict(unit=1.995), r"outside the kit's 2 um to 30 um"),
    (dict(unit=30.005), r"outside the kit's 2 um to 30 um"),
    (dict(switch=""), r"switch must name a bootstrapped switch cell"),
    (dict(switch=None), r"switch must name a bootstrapped switch cell"),
])
def test_bad_size_fails(kwargs, message):
    with pytest.raises(CmfbError, match=message):
        Cmfb("bad", **kwargs)


@pytest.mark.parametrize("switch, message", [
    ("nokit_switch", "no switch cell named 'nokit_switch'"),
    ("bottom_plate_switch", "is not a bootstrapped switch"),
])
def test_unknown_switch_fails(switch, message):
    with pytest.raises(CmfbError, match=message):
        Cmfb("bad", switch=switch).schematic()


def test_sizes_just_inside_the_limits():
    Cmfb("ok", unit=2.0, gate_n=0.42, gate_p=20.0).schematic()
    Cmfb("ok", unit=30.0, inverter_n=20.0, inverter_p=0.42).schematic()


# testbench arithmetic

def summary(fraction=0.04, hand=0.04, offset=0.0, output_offset=0.0):
    return {"fraction": fraction, "hand": hand, "offset": offset, "output_offset": output_offset}


@pytest.mark.parametrize("fraction, missed", [(0.04 * 1.101, True), (0.04 * 1.099, False),
                                              (0.04 * 0.899, True), (0.04 * 0.901, False)])
def test_refresh_agreement_limit(fraction, missed):
    assert bool(cmfb_refresh.misses(summary(fraction=fraction))) == missed


@pytest.mark.parametrize("offset, missed", [(0.0101, True), (0.0099, False), (-0.0101, True), (-0.0099, False)])
def test_offset_limit(offset, missed):
    assert bool(cmfb_refresh.misses(summary(offset=offset))) == missed


@pytest.mark.parametrize("offset, output_offset, missed", [
    (0.006, -0.0041, True), (-0.0041, 0.006, True), (0.006, 0.0039, False), (0.0039, -0.006, False),
    (0.0, 0.0101, True), (0.0, -0.0099, False)])
def test_both_terms_together_within_the_row(offset, output_offset, missed):
    assert bool(cmfb_refresh.misses(summary(offset=offset, output_offset=output_offset))) == missed


@pytest.mark.parametrize("key", ["fraction", "offset", "output_offset"])
def test_missing_figure_cannot_be_checked(key):
    figures = summary()
    figures[key] = None
    with pytest.raises(SimulationError, match=f"no {key} in the figures"):
        cmfb_refresh.misses(figures)


def test_refresh_from_two_runs():
    quiet = {"vcmfb_0": 0.70, "vcmfb_1": 0.69}
    moved = {"vcmfb_0": 0.70, "vcmfb_1": 0.69 + 0.05 * 0.2}
    found = cmfb_refresh.refresh(quiet, moved, 0.2, 1e-12)
    assert found["fraction"] == pytest.approx(0.05)
    assert found["lost"] == pytest.approx(10e-15)
    # a run whose error is cancelled by a different start leaves nothing to measure
    with pytest.raises(SimulationError, match="no error to remove"):
        cmfb_refresh.refresh(quiet, {"vcmfb_0": 0.90, "vcmfb_1": 0.9}, 0.2, 1e-12)


def test_hand_fraction_without_load_is_a_fifth():
    assert cmfb_refresh.hand_fraction(25e-15, 100e-15, 0.0) == pytest.approx(0.2)
    assert cmfb_refresh.hand_fraction(25e-15, 100e-15, 1e-12) == pytest.approx(50 / 1250)


def test_sink_gates_of_the_core():
    found = cmfb_refresh.sink_gates(ROOT / "netlists" / "ota_core.spice")
    assert sorted(name for name, *_ in found) == ["sink_n", "sink_p"]
    bias = cmfb_refresh.sink_bias()
    assert bias["fingers"] == 2 * bias["side_fingers"]
    sink = read_record(ROOT / "design" / "ota.json")["devices"]["main"]["sink"]
    assert bias["side_fingers"] == sink.fingers
    assert (bias["finger_w"], bias["finger_l"]) == pytest.approx((sink.finger_w, sink.l))


@pytest.mark.parametrize("case, message", [
    ("no_sink.spice", "has no device with its gate on vcmfb"),
    ("garbled_sink.spice", "Xsink_p w is not a number"),
    ("pmos_on_vcmfb.spice", "is a sky130_fd_pr__pfet_01v8"),
    ("nokit_missing.spice", "cannot read"),
])
def test_bad_core_netlist_fails(case, message):
    with pytest.raises(SimulationError, match=message):
        cmfb_refresh.sink_gates(CASES / case)


@pytest.mark.parametrize("case", ["unequal_sinks.spice", "unequal_fingers.spice"])
def test_unequal_sinks_fail(case):
    with pytest.raises(SimulationError, match="differ in size"):
        cmfb_refresh.sink_bias(ota_netlist=CASES / case)


def test_unknown_part_fails(tmp_path):
    with pytest.raises(SimulationError, match="no part named nokit"):
        cmfb_refresh.run(tmp_path, "tt", parts=("nokit",))


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(SimulationError, match="unknown corner nokit"):
        cmfb_refresh.run(tmp_path, "nokit")


def test_bench_with_a_bad_width_exits_2(capsys):
    assert cmfb_refresh.main(["--gate-p", "0.1", "--out", "build/runs/cmfb_test"]) == 2
    assert "gate_p = 0.1 um is outside" in capsys.readouterr().err


# testbench at tt

@pytest.fixture(scope="module")
def refresh_run(tmp_path_factory):
    return cmfb_refresh.run(tmp_path_factory.mktemp("cmfb_refresh"), "tt")


def test_refresh_against_hand(refresh_run, compared):
    hand, simulated = 100 * refresh_run["hand"], 100 * refresh_run["fraction"]
    compared("share of a common-mode error removed a cycle, sink gates on vcmfb", hand, simulated, "%", "10 %")
    assert simulated == pytest.approx(hand, rel=0.10)


def test_output_charge_against_one_switch(refresh_run, compared):
    # the charge drawn from outp a cycle is what share_out draws at its vin, measured on one switch at vocm
    compared("charge drawn from outp a cycle", 1e15 * refresh_run["switch_drawn"], 1e15 * refresh_run["drawn_out"],
             "fC", "10 %", names=("switch cell alone", "cmfb"))
    assert refresh_run["drawn_out"] == pytest.approx(refresh_run["switch_drawn"], rel=0.10)


def test_gate_conducts_through_the_control_range(refresh_run):
    assert min(refresh_run["transfer"].values()) > 0.99


def test_gate_edges_return_their_charge(refresh_run):
    edge = refresh_run["edge"]
    assert edge["n_off"] < 0 < edge["p_off"]
    assert edge["n_on"] + edge["p_on"] == pytest.approx(-(edge["n_off"] + edge["p_off"]), rel=0.05)


def test_control_node_keeps_its_charge(refresh_run):
    assert abs(refresh_run["offset"]) <= cmfb_refresh.OFFSET_LIMIT


def test_bench_checks_pass(refresh_run):
    assert cmfb_refresh.misses(refresh_run) == []


def test_unit_model_is_the_kits():
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
            / "parameters_cap_nom.spice").read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param {name} = \{{([-0-9.eE+]+)\+corner_factor\*([-0-9.eE+]+)\}}", text, re.M)
        assert match, name
        values[name] = float(match.group(1)) + float(match.group(2))
    assert cmfb_refresh.MIM_AREA == pytest.approx(values["sw_cap_mim_ca"])
    assert cmfb_refresh.MIM_GROWTH == pytest.approx(values["sw_cap_mim_dw"] * 1e6)
