import math
import sys
from pathlib import Path

import pytest

from kadcell import catalog
from kadcell.cmfb import CC_UNITS, MIM, PORTS, Cmfb, CmfbError
from kadcell.ngspice import SimulationError
from kadcell.switches import BootstrapSwitch

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlists" / "cmfb.spice"
CASES = ROOT / "tests" / "cases" / "cmfb"
sys.path.insert(0, str(ROOT / "benches"))

import cmfb_refresh  # noqa: E402


def instances(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            nets = [field for field in fields[1:] if "=" not in field][:-1]
            cell = [field for field in fields[1:] if "=" not in field][-1]
            sizes = dict(field.split("=") for field in fields if "=" in field)
            found[fields[0][1:]] = {"nets": nets, "cell": cell, "sizes": sizes}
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


def test_every_switch_is_a_bootstrapped_cell(netlist):
    found = instances(netlist)
    switches = {name: entry for name, entry in found.items() if entry["cell"] != MIM}
    assert len(switches) == 8
    for name, entry in switches.items():
        assert isinstance(catalog.find(entry["cell"]), BootstrapSwitch), name
        assert entry["nets"][3:] == ["vdd", "vss"], name


@pytest.mark.parametrize("side, output", [("p", "outp"), ("n", "outn")])
def test_switches_take_their_boost_from_the_driven_side(netlist, side, output):
    found = instances(netlist)
    plate_out, plate_ctl = f"ccm_out_{side}", f"ccm_ctl_{side}"
    assert found[f"share_out_{side}"]["nets"][:3] == [output, plate_out, "phi1"]
    assert found[f"share_ctl_{side}"]["nets"][:3] == ["vcmfb", plate_ctl, "phi1"]
    assert found[f"charge_out_{side}"]["nets"][:3] == ["vocm", plate_out, "phi2"]
    assert found[f"charge_ctl_{side}"]["nets"][:3] == ["vcm_bias", plate_ctl, "phi2"]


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


def test_unit_just_inside_the_kit():
    Cmfb("ok", unit=2.0).schematic()
    Cmfb("ok", unit=30.0).schematic()


# testbench arithmetic

def summary(fraction=0.04, hand=0.04, offset=0.0):
    return {"fraction": fraction, "hand": hand, "offset": offset}


@pytest.mark.parametrize("fraction, missed", [(0.04 * 1.101, True), (0.04 * 1.099, False),
                                              (0.04 * 0.899, True), (0.04 * 0.901, False)])
def test_refresh_agreement_limit(fraction, missed):
    assert bool(cmfb_refresh.misses(summary(fraction=fraction))) == missed


@pytest.mark.parametrize("offset, missed", [(0.0101, True), (0.0099, False), (-0.0101, True), (-0.0099, False)])
def test_offset_limit(offset, missed):
    assert bool(cmfb_refresh.misses(summary(offset=offset))) == missed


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


@pytest.mark.parametrize("case, message", [
    ("no_sink.spice", "has no device with its gate on vcmfb"),
    ("garbled_sink.spice", "Xsink_p w is not a number"),
    ("pmos_on_vcmfb.spice", "is a sky130_fd_pr__pfet_01v8"),
    ("nokit_missing.spice", "cannot read"),
])
def test_bad_core_netlist_fails(case, message):
    with pytest.raises(SimulationError, match=message):
        cmfb_refresh.sink_gates(CASES / case)


def test_unequal_sinks_fail(tmp_path):
    corner = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27.0}
    with pytest.raises(SimulationError, match="differ in size"):
        cmfb_refresh.control_load(tmp_path, corner, ota_netlist=CASES / "unequal_sinks.spice")


# testbench at tt

@pytest.fixture(scope="module")
def refresh_run(tmp_path_factory):
    return cmfb_refresh.run(tmp_path_factory.mktemp("cmfb_refresh"), "tt")


def test_refresh_against_hand(refresh_run, compared):
    hand, simulated = 100 * refresh_run["hand"], 100 * refresh_run["fraction"]
    compared("share of a common-mode error removed a cycle, sink gates on vcmfb", hand, simulated, "%", "10 %")
    assert simulated == pytest.approx(hand, rel=0.10)


def test_lost_charge_against_one_switch(refresh_run, compared):
    # the charge vcmfb loses a cycle is what the switches on it draw, measured on one switch held at vcm_bias
    hand = refresh_run["switches_on_vcmfb"] * refresh_run["switch_drawn"]
    compared("charge lost from vcmfb a cycle", 1e15 * hand, 1e15 * refresh_run["lost"], "fC", "10 %",
             names=("switch cell alone", "cmfb"))
    assert refresh_run["lost"] == pytest.approx(hand, rel=0.10)


@pytest.mark.xfail(strict=True, reason="bootstrap_switch_small draws about 47 fC a cycle from the node it joins, "
                   "and the two on vcmfb take about 96 fC from it, which only a 1.7 V output offset would replace")
def test_control_node_keeps_its_charge(refresh_run):
    assert abs(refresh_run["offset"]) <= cmfb_refresh.OFFSET_LIMIT


def test_unit_model_is_the_kits():
    import os
    import re

    text = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
            / "parameters_cap_nom.spice").read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param {name} = \{{([-0-9.eE+]+)\+corner_factor\*([-0-9.eE+]+)\}}", text, re.M)
        assert match, name
        values[name] = float(match.group(1)) + float(match.group(2))
    assert cmfb_refresh.MIM_AREA == pytest.approx(values["sw_cap_mim_ca"])
    assert cmfb_refresh.MIM_GROWTH == pytest.approx(values["sw_cap_mim_dw"] * 1e6)
