import subprocess
import sys
from pathlib import Path

import pytest

from kadcell import device_voltages as dv

ROOT = Path(__file__).resolve().parents[1]
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

DECK = f"""* two devices
vd d 0 1
xa d g s 0 {NFET} w=1 l=0.15
xb e g2 0 vdd {PFET} w=1 l=0.15
xc d s sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.end
"""


def raw_text(columns, cut=0):
    names = list(columns)
    points = len(columns["time"])
    lines = ["Title: * two devices", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{'time' if name == 'time' else f'v({name})'}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[names[0]][point]:.15e}")
        lines += [f"\t{columns[name][point]:.15e}" for name in names[1:]]
        lines.append("")
    text = "\n".join(lines) + "\n"
    return text[:len(text) - cut] if cut else text


def check(tmp_path, columns, cut=0, deck=DECK, extra=()):
    raw = tmp_path / "run.raw"
    raw.write_text(raw_text(columns, cut))
    netlist = tmp_path / "deck.sp"
    netlist.write_text(deck)
    return subprocess.run([sys.executable, "-m", "kadcell.device_voltages", str(raw), str(netlist), *extra],
                          cwd=ROOT, capture_output=True, text=True)


def waves(gate_peak, drain_peak=1.0):
    return {"time": [0.0, 1e-9, 2e-9], "d": [0.0, drain_peak, 0.5], "g": [0.0, gate_peak, 0.2],
            "s": [0.0, 0.0, 0.0], "e": [0.0, 0.0, 0.0], "g2": [1.98, 1.7, 1.9], "vdd": [1.98] * 3}


def single(kind, **nodes):
    """A deck of one device m1 on nets d g s b, and their waveforms of one or more points."""
    deck = f"* one device\nxm1 d g s b {NFET if kind == 'nfet' else PFET} w=1 l=0.15\n.end\n"
    length = len(nodes["d"])
    return deck, {"time": [1e-9 * point for point in range(length)], **nodes}


def fill(nodes, volts):
    return {node: [volts if value == "v" else value for value in trace] for node, trace in nodes.items()}


def over(result):
    return {tuple(line.split()[1:3]) for line in result.stdout.splitlines() if line.startswith("over: ")}


def test_one_millivolt_past_the_limit_fails(tmp_path):
    result = check(tmp_path, waves(1.981))
    assert result.returncode == 1, result.stdout + result.stderr
    assert over(result) == {("xa", "vgs")}
    assert "worst_device = xa" in result.stdout and "worst_voltage = 1.9810" in result.stdout


def test_at_the_limit_passes(tmp_path):
    result = check(tmp_path, waves(1.98))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "not judged (capacitors and resistors): xc" in result.stdout


def test_pfet_with_its_body_far_below_fails(tmp_path):
    deck, columns = single("pfet", d=[1.9], g=[1.9], s=[1.9], b=[-1.5])
    result = check(tmp_path, columns, deck=deck)
    assert result.returncode == 1, result.stdout + result.stderr
    assert over(result) == {("xm1", "fwd"), ("xm1", "vgb")}
    assert "worst_figure = fwd" in result.stdout and "worst_voltage = 3.4000" in result.stdout


@pytest.mark.parametrize("kind, nodes, figure", [
    ("nfet", dict(d=["v"], s=[1.5], g=[2.8], b=[0.0]), "vdb"),
    ("nfet", dict(d=[1.5], s=["v"], g=[2.8], b=[0.0]), "vsb"),
    ("pfet", dict(d=[0.0], s=[0.5], g=[-1.2], b=["v"]), "vdb"),
    ("pfet", dict(d=[0.5], s=[0.0], g=[-1.2], b=["v"]), "vsb"),
])
def test_reverse_junction_just_past_the_limit_fails(tmp_path, kind, nodes, figure):
    # each case passes if the sense of the junction is taken the wrong way round
    for volts, code in ((1.981, 1), (1.98, 0)):
        deck, columns = single(kind, **fill(nodes, volts))
        result = check(tmp_path, columns, deck=deck)
        assert result.returncode == code, result.stdout + result.stderr
        assert over(result) == ({("xm1", figure)} if code else set())


@pytest.mark.parametrize("kind, nodes", [
    ("nfet", dict(d=[0.0], s=[0.5], g=[1.5], b=["v"])),
    ("nfet", dict(d=[0.5], s=[0.0], g=[1.5], b=["v"])),
    ("pfet", dict(d=["v"], s=[-0.2], g=[-1.3], b=[0.0])),
    ("pfet", dict(d=[-0.2], s=["v"], g=[-1.3], b=[0.0])),
])
def test_forward_junction_just_past_its_limit_fails(tmp_path, kind, nodes):
    for volts, code in ((0.301, 1), (0.3, 0)):
        deck, columns = single(kind, **fill(nodes, volts))
        result = check(tmp_path, columns, deck=deck)
        assert result.returncode == code, result.stdout + result.stderr
        assert over(result) == ({("xm1", "fwd")} if code else set())


def test_bootstrapped_gate_is_not_judged_against_the_body(tmp_path):
    deck, columns = single("nfet", d=[1.4, 1.4], s=[1.4, 1.4], g=[3.37, 0.0], b=[0.0, 0.0])
    result = check(tmp_path, columns, deck=deck)
    assert result.returncode == 0, result.stdout + result.stderr


def test_gate_body_is_judged_while_the_channel_is_off(tmp_path):
    for volts, code in ((1.981, 1), (1.98, 0)):
        deck, columns = single("nfet", d=[1.2], s=[1.2], g=[volts], b=[0.0])
        result = check(tmp_path, columns, deck=deck)
        assert result.returncode == code, result.stdout + result.stderr
        assert over(result) == ({("xm1", "vgb")} if code else set())
    deck, columns = single("pfet", d=[0.5], s=[0.5], g=[-0.001], b=[1.98])
    result = check(tmp_path, columns, deck=deck)
    assert over(result) == {("xm1", "vgb")}


def test_the_threshold_separates_on_from_off(tmp_path):
    deck, on = single("nfet", d=[1.2], s=[1.2], g=[2.5], b=[0.0])
    assert check(tmp_path, on, deck=deck).returncode == 0
    deck, off = single("nfet", d=[1.7], s=[1.7], g=[2.5], b=[0.0])
    assert over(check(tmp_path, off, deck=deck)) == {("xm1", "vgb")}
    assert check(tmp_path, off, deck=deck, extra=["--vth", "nfet", "0.7"]).returncode == 0
    assert check(tmp_path, off, deck=deck, extra=["--vth", "nfet", "0.81"]).returncode == 1
    assert check(tmp_path, off, deck=deck, extra=["--vth", "nokit", "0.7"]).returncode == 2
    assert check(tmp_path, off, deck=deck, extra=["--vth", "nfet", "low"]).returncode == 2


def test_the_lower_channel_terminal_acts_as_source(tmp_path):
    deck, columns = single("nfet", d=[0.5], s=[1.9], g=[2.3], b=[0.0])
    result = check(tmp_path, columns, deck=deck)
    assert result.returncode == 0, result.stdout + result.stderr
    deck, columns = single("pfet", d=[1.5], s=[0.1], g=[-0.3], b=[1.98])
    result = check(tmp_path, columns, deck=deck)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("order", ["first", "last"])
def test_worst_device_in_both_orders(tmp_path, order):
    lines = DECK.splitlines(keepends=True)
    deck = DECK if order == "first" else "".join(lines[:2] + [lines[3], lines[2]] + lines[4:])
    columns = waves(1.2)
    columns["g2"] = [1.98, -0.02, 1.98]
    result = check(tmp_path, columns, deck=deck)
    assert "worst_device = xb" in result.stdout and "worst_figure = vgb" in result.stdout
    assert "worst_voltage = 2.0000" in result.stdout

    # a forward junction 50 mV past 0.3 V outranks a gate 20 mV past 1.98 V
    columns.update(s=[0.0, -0.35, 0.0], d=[0.0, 0.5, 0.5], g=[0.0, 0.8, 0.2])
    result = check(tmp_path, columns, deck=deck)
    assert "worst_device = xa" in result.stdout and "worst_figure = fwd" in result.stdout
    assert "worst_voltage = 0.3500" in result.stdout and "worst_excess = 0.0500" in result.stdout
    assert over(result) == {("xa", "fwd"), ("xb", "vgb")}


def test_missing_body_waveform_fails(tmp_path):
    deck, columns = single("nfet", d=[0.5], s=[0.0], g=[1.0], b=[0.0])
    del columns["b"]
    result = check(tmp_path, columns, deck=deck)
    assert result.returncode == 2
    assert "no voltage for net b" in result.stderr


def test_device_without_a_body_terminal_fails(tmp_path):
    deck, columns = single("nfet", d=[0.5], s=[0.0], g=[1.0], b=[0.0])
    result = check(tmp_path, columns, deck=deck.replace("xm1 d g s b", "xm1 d g s"))
    assert result.returncode == 2
    assert "has 3 terminals where a MOS device has four" in result.stderr


def test_title_line_is_not_read_as_an_instance(tmp_path):
    deck, columns = single("nfet", d=[0.5], s=[0.0], g=[1.0], b=[0.0])
    titled = "xtitle a b c d nokit_model\n" + deck.split("\n", 1)[1]
    result = check(tmp_path, columns, deck=titled)
    assert result.returncode == 0, result.stdout + result.stderr
    included = tmp_path / "included.spice"
    included.write_text("xm2 d g s b nokit_model w=1 l=0.15\n")
    result = subprocess.run([sys.executable, "-m", "kadcell.device_voltages", str(tmp_path / "run.raw"),
                             str(tmp_path / "deck.sp"), str(included)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "xm2 instantiates nokit_model" in result.stderr


def test_params_on_a_subckt_line_are_not_ports(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text(f"* params\n.subckt cell a b params: w=1 l = 0.15\nxm1 a b 0 0 {NFET} w={{w}} l={{l}}\n.ends\n"
                    "xdut d g cell\n")
    subckts, top = dv.parse_netlist([path])
    assert subckts["cell"][0] == ["a", "b"]
    devices, _ = dv.flatten(subckts, top, dv.MODELS)
    assert [(d.name, d.drain, d.gate, d.source, d.body) for d in devices] == [("xdut.xm1", "d", "g", "0", "0")]


def test_control_block_and_mos_elements(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text(f"* elements\nm1 d g s b {NFET} w=1 l=0.15\n.control\nmeas tran x max v(d)\n.endc\n")
    devices, _ = dv.flatten(*dv.parse_netlist([path]), dv.MODELS)
    assert [(d.name, d.kind, d.body) for d in devices] == [("m1", "nfet", "b")]


def test_missing_waveform_fails(tmp_path):
    netlist = tmp_path / "deck.sp"
    netlist.write_text(DECK)
    result = subprocess.run([sys.executable, "-m", "kadcell.device_voltages", str(tmp_path / "none.raw"),
                             str(netlist)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "no waveform file" in result.stderr


def test_truncated_waveform_fails(tmp_path):
    result = check(tmp_path, waves(1.2), cut=40)
    assert result.returncode == 2
    assert "cut short" in result.stderr


def test_binary_waveform_fails(tmp_path):
    raw = tmp_path / "run.raw"
    raw.write_bytes(b"Title: x\nBinary:\n\x00\x01\x02")
    netlist = tmp_path / "deck.sp"
    netlist.write_text(DECK)
    result = subprocess.run([sys.executable, "-m", "kadcell.device_voltages", str(raw), str(netlist)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "not an ASCII ngspice raw file" in result.stderr


def test_net_missing_from_the_waveform_fails(tmp_path):
    columns = waves(1.2)
    del columns["g2"]
    result = check(tmp_path, columns)
    assert result.returncode == 2
    assert "no voltage for net g2" in result.stderr


def test_unknown_instance_fails(tmp_path):
    result = check(tmp_path, waves(1.2), deck=DECK.replace(PFET, "nokit_pfet"))
    assert result.returncode == 2
    assert "neither a subcircuit nor a known device" in result.stderr


def test_nets_inside_subcircuits_take_the_instance_path(tmp_path):
    deck = ["* nested", ".subckt inv y a vdd vss", f"xp y a vdd vdd {PFET} w=1 l=0.15",
            "+ m=1", ".ends", ".subckt top in out vdd", "xi1 mid in vdd 0 inv", "xi2 out mid vdd 0 inv", ".ends",
            "xdut a b vdd top"]
    path = tmp_path / "nested.sp"
    path.write_text("\n".join(deck) + "\n")
    devices, _ = dv.flatten(*dv.parse_netlist([path]), dv.MODELS)
    assert [(d.name, d.drain, d.gate, d.source, d.body) for d in devices] == [
        ("xdut.xi1.xp", "xdut.mid", "a", "vdd", "vdd"), ("xdut.xi2.xp", "b", "xdut.mid", "vdd", "vdd")]
