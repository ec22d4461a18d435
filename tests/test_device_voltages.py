import subprocess
import sys
from pathlib import Path

import pytest

from kadcell import device_voltages as dv

ROOT = Path(__file__).resolve().parents[1]

DECK = """* two devices
vd d 0 1
xa d g s 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xb s g2 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15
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


def judge(tmp_path, columns, cut=0, deck=DECK):
    raw = tmp_path / "run.raw"
    raw.write_text(raw_text(columns, cut))
    netlist = tmp_path / "deck.sp"
    netlist.write_text(deck)
    return subprocess.run([sys.executable, "-m", "kadcell.device_voltages", str(raw), str(netlist)],
                          cwd=ROOT, capture_output=True, text=True)


def waves(gate_peak, drain_peak=1.0):
    return {"time": [0.0, 1e-9, 2e-9], "d": [0.0, drain_peak, 0.5], "g": [0.0, gate_peak, 0.2],
            "s": [0.0, 0.0, 0.0], "g2": [0.0, 0.3, 0.1]}


def test_one_millivolt_past_the_limit_fails(tmp_path):
    result = judge(tmp_path, waves(1.981))
    assert result.returncode == 1, result.stdout + result.stderr
    assert "xa sees 1.9810 V" in result.stdout


def test_at_the_limit_passes(tmp_path):
    result = judge(tmp_path, waves(1.98))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "not judged (capacitors and resistors): xc" in result.stdout


@pytest.mark.parametrize("order", ["first", "last"])
def test_worst_device_in_both_orders(tmp_path, order):
    columns = waves(1.2)
    columns["g2"] = [0.0, -1.7, 0.0]
    deck = DECK if order == "last" else DECK.replace("xa d g s 0", "xz d g s 0").replace(
        "xb s g2 0 0", "xa s g2 0 0")
    result = judge(tmp_path, columns, deck=deck)
    worst = "xb" if order == "last" else "xa"
    assert f"worst_device = {worst}" in result.stdout
    assert "worst_voltage = 1.7000" in result.stdout


def test_missing_waveform_fails(tmp_path):
    netlist = tmp_path / "deck.sp"
    netlist.write_text(DECK)
    result = subprocess.run([sys.executable, "-m", "kadcell.device_voltages", str(tmp_path / "none.raw"),
                             str(netlist)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "no waveform file" in result.stderr


def test_truncated_waveform_fails(tmp_path):
    result = judge(tmp_path, waves(1.2), cut=40)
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
    result = judge(tmp_path, columns)
    assert result.returncode == 2
    assert "no voltage for net g2" in result.stderr


def test_unknown_instance_fails(tmp_path):
    result = judge(tmp_path, waves(1.2), deck=DECK.replace("sky130_fd_pr__pfet_01v8", "nokit_pfet"))
    assert result.returncode == 2
    assert "neither a subcircuit nor a known device" in result.stderr


def test_nets_inside_subcircuits_take_the_instance_path(tmp_path):
    deck = ["* nested", ".subckt inv y a vdd vss", "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15",
            "+ m=1", ".ends", ".subckt top in out vdd", "xi1 mid in vdd 0 inv", "xi2 out mid vdd 0 inv", ".ends",
            "xdut a b vdd top"]
    path = tmp_path / "nested.sp"
    path.write_text("\n".join(deck) + "\n")
    devices, _ = dv.flatten(*dv.parse_netlist([path]), [r"sky130_fd_pr__[np]fet_\w+"])
    assert [(d.name, d.drain, d.gate, d.source) for d in devices] == [
        ("xdut.xi1.xp", "xdut.mid", "a", "vdd"), ("xdut.xi2.xp", "b", "xdut.mid", "vdd")]
