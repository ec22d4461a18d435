import pytest

from kadcell import catalog, switches
from kadcell.switches import BootstrapSwitch, BottomPlateSwitch

CELLS = [cell for cell in catalog.CELLS if isinstance(cell, (BootstrapSwitch, BottomPlateSwitch))]


@pytest.mark.parametrize("kwargs, message", [
    (dict(w=0), "w \\(0\\) must be a positive number"),
    (dict(w=-4.0), "w \\(-4.0\\) must be a positive number"),
    (dict(l=0.0), "l \\(0.0\\) must be a positive number"),
    (dict(l=0.14), "below 0.15 um"),
    (dict(w=4.001), "w = 4.001 um is off the 5 nm grid"),
    (dict(boost=1.995), "outside the kit's 2 um to 30 um"),
    (dict(boost=30.005), "outside the kit's 2 um to 30 um"),
    (dict(boost=10.002), "off the 5 nm grid"),
    (dict(boost="10"), "boost \\('10'\\) must be a positive number"),
    (dict(drive=0), "drive \\(0\\) must be a positive number"),
    (dict(drive=True), "drive \\(True\\) must be a positive number"),
    (dict(sizes={"nokit": 1.0}), "no device named nokit"),
    (dict(sizes={"ground": -1.0}), "ground \\(-1.0\\) must be a positive number"),
    (dict(loads={"phib": 0}), "phib \\(0\\) must be a positive number"),
])
def test_bootstrap_switch_rejects_bad_input(kwargs, message):
    with pytest.raises(ValueError, match=message):
        BootstrapSwitch("bad", **kwargs)


def test_bootstrap_switch_just_inside_the_limits():
    BootstrapSwitch("ok", boost=2.0, w=0.42)
    BootstrapSwitch("ok", boost=30.0)


@pytest.mark.parametrize("kwargs, message", [
    (dict(group=0), "group \\(0\\) must be a positive number"),
    (dict(group=-0.6), "group \\(-0.6\\) must be a positive number"),
    (dict(input_w=0.0), "input_w \\(0.0\\) must be a positive number"),
    (dict(reference_n=-1.0), "reference_n \\(-1.0\\) must be a positive number"),
    (dict(reference_p="45"), "reference_p \\('45'\\) must be a positive number"),
    (dict(reference_n=10.202), "reference_n = 10.202 um is off the 5 nm grid"),
    (dict(boost=31.0), "outside the kit's 2 um to 30 um"),
])
def test_bottom_plate_switch_rejects_bad_input(kwargs, message):
    with pytest.raises(ValueError, match=message):
        BottomPlateSwitch("bad", **kwargs)


def test_switch_widths_follow_the_group():
    assert BottomPlateSwitch("g", group=0.6).switch_widths() == (4.8, 10.2, 45.0)
    # each half of the fixed group carries half of it
    assert BottomPlateSwitch("f", group=0.48, fixed=True).switch_widths() == (1.92, 4.08, 18.0)
    assert BottomPlateSwitch("g", group=0.6, reference_p=30.0).switch_widths() == (4.8, 10.2, 30.0)
    # a tiny group still gets the least finger
    assert BottomPlateSwitch("t", group=0.01).switch_widths() == (0.42, 0.42, 0.75)


def test_ports_of_each_kind():
    assert BootstrapSwitch("b").ports == ("vin", "out", "phi", "vdd", "vss")
    assert BottomPlateSwitch("g").ports == ("vin", "bp", "vrefp", "vrefn", "d", "phi1", "phi2", "vdd", "vss")
    assert BottomPlateSwitch("f", fixed=True).ports == ("vin", "bpp", "bpn", "vrefp", "vrefn", "phi1", "phi2",
                                                        "vdd", "vss")


def test_fixed_group_halves_go_to_one_reference_each():
    devices = {device.name: device for device in BottomPlateSwitch("f", group=0.48, fixed=True).devices()}
    assert (devices["refp"].drain, devices["refp"].source) == ("bpp", "vrefp")
    assert (devices["refn"].drain, devices["refn"].source) == ("bpn", "vrefn")
    assert devices["switch0"].source == "bpp" and devices["switch1"].source == "bpn"
    assert devices["switch0"].gate == devices["switch1"].gate == "gate"


def test_stack_inputs_that_change_first_sit_at_the_rail():
    devices = {device.name: device for device in BottomPlateSwitch("g").devices()}
    # d is held through each phase, so it takes the rail side of both stacks
    assert (devices["pgatenb"].gate, devices["pgatenb"].source) == ("d", "vss")
    assert (devices["ngatepa"].gate, devices["ngatepa"].source) == ("d", "vdd")
    assert (devices["adownnb"].gate, devices["adownnb"].source) == ("phi1", "vss")
    assert (devices["holdnb"].gate, devices["holdnb"].source) == ("phib", "vss")


def test_boost_devices_and_their_wells():
    devices = {device.name: device for device in BootstrapSwitch("b").devices()}
    assert (devices["charge"].body, devices["connect"].body) == ("top", "top")
    assert (devices["protect"].gate, devices["protect"].drain) == ("vdd", "gate")
    assert (devices["switch"].drain, devices["switch"].gate, devices["switch"].source) == ("vin", "gate", "out")
    # the chain keeps its size while the gate devices follow the drive
    large = {device.name: device for device in BootstrapSwitch("l", drive=4.0).devices()}
    assert large["inv2n"].w == devices["inv2n"].w
    assert large["ground"].w == 4 * devices["ground"].w


@pytest.mark.parametrize("cell", CELLS, ids=lambda c: c.name)
def test_schematic_and_layout_agree(cell):
    circuit = cell.schematic()
    layout = cell.layout()
    assert circuit.ports == list(cell.ports)
    assert layout.ports() == list(cell.ports)
    assert f"Xcap top bottom sky130_fd_pr__cap_mim_m3_1 w={cell.boost:g} l={cell.boost:g}" in circuit.devices
    assert len(circuit.devices) == len(cell.devices()) + 1
    side = round(cell.boost * 1000)
    caps = layout.on("mimcap")
    assert len(caps) == 1 and (caps[0].width, caps[0].height) == (side, side)


def test_trunk_too_close_to_the_capacitor_is_refused(monkeypatch):
    # the capacitor is pulled over the rows, where the trunks are
    monkeypatch.setattr(switches, "TRUNK_PITCH", -3000)
    with pytest.raises(ValueError, match="too close to the boost capacitor"):
        BootstrapSwitch("near").layout()
