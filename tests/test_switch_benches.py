import math
import subprocess
import sys
from pathlib import Path

import pytest

from kadcell import catalog
from kadcell.switches import BootstrapSwitch, BottomPlateSwitch

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "switch_stress"
sys.path.insert(0, str(ROOT / "benches"))

import switch_stress  # noqa: E402

NETS = ["time", "vin", "out", "phi", "vdd", "xdut.gate", "xdut.phib"]


def raw_text(columns, cut=0):
    names = list(columns)
    points = len(columns["time"])
    lines = ["Title: * pair", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{'time' if name == 'time' else f'v({name})'}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[names[0]][point]:.15e}")
        lines += [f"\t{columns[name][point]:.15e}" for name in names[1:]]
    text = "\n".join(lines) + "\n"
    return text[:len(text) - cut] if cut else text


def waves(gate_peak, phib_peak=1.98):
    return {"time": [0.0, 1e-9, 2e-9], "vin": [0.9, 1.4, 0.9], "out": [0.9, 1.4, 0.9], "phi": [0.0, 1.98, 0.0],
            "vdd": [1.98] * 3, "xdut.gate": [0.0, 1.4 + gate_peak, 0.0], "xdut.phib": [1.98, 0.0, phib_peak]}


def make_run(tmp_path, columns, cut=0):
    folder = tmp_path / "run"
    folder.mkdir(parents=True)
    (folder / "run.raw").write_text(raw_text(columns, cut))
    deck = folder / "deck.sp"
    deck.write_text("* pair bench\nxdut vin out phi vdd 0 pair\n.end\n")
    return switch_stress.Run("pair", "sine", folder, deck, CASES / "extracted.spice")


def test_sine_peaks_at_the_chosen_instant():
    for peak in (23.15e-9, 1.05e-9):
        phase = math.radians(switch_stress.sine_phase(peak))
        value = 0.9 + 0.5 * math.sin(2 * math.pi * switch_stress.SIGNAL * peak + phase)
        assert value == pytest.approx(1.4, abs=1e-9)


def test_cases_of_each_cell_kind():
    single = switch_stress.cases(BootstrapSwitch("b"))
    assert [case for case, _, _ in single] == ["sine"]
    assert "cload out 0 6e-13" in single[0][1]
    pair = switch_stress.cases(BottomPlateSwitch("g"))
    assert [case for case, _, _ in pair] == ["d0", "d1"]
    assert "vd d 0 0" in pair[0][1] and "vd d 0 1.98" in pair[1][1]
    assert pair[0][2] == "xdut vin bp vrefp vrefn d phi1 phi2 vdd 0 g"
    fixed = switch_stress.cases(BottomPlateSwitch("f", fixed=True))
    assert [case for case, _, _ in fixed] == ["fixed"]
    assert {"cloadp bpp 0 3e-13", "cloadn bpn 0 3e-13"} <= set(fixed[0][1])
    with pytest.raises(switch_stress.BenchError, match="input_pair is neither"):
        switch_stress.cases(catalog.find("input_pair"))


def test_nets_of_the_extracted_cell():
    ports, inner = switch_stress.nets((CASES / "extracted.spice").read_text(), "pair")
    assert ports == ["vin", "out", "phi", "vdd", "vss"]
    assert inner == ["bottom", "gate", "phib", "top"]
    with pytest.raises(switch_stress.BenchError, match="no subcircuit other"):
        switch_stress.nets("* empty\n", "other")


def test_extracted_devices_take_their_schematic_names():
    found = switch_stress.names(CASES / "schematic.spice", CASES / "extracted.spice")
    assert found == {"xdut.x0": "switch", "xdut.x1": "switch", "xdut.x2": "inv1n", "xdut.x3": "inv1p"}


def test_just_past_the_limit_fails_and_at_the_limit_passes(tmp_path):
    code, table, figures = switch_stress.judge(make_run(tmp_path / "a", waves(1.70, phib_peak=1.981)), 1.98)
    assert code == 1
    assert figures["worst_device"] == "xdut.x2" and figures["worst_voltage"] == "1.9810"
    assert table["xdut.x0"][:2] == (1.7, 1.7)
    code, _, figures = switch_stress.judge(make_run(tmp_path / "b", waves(1.70, phib_peak=1.98)), 1.98)
    assert code == 0 and figures["worst_voltage"] == "1.9800"


def test_garbled_or_missing_waveform_cannot_be_judged(tmp_path):
    run = make_run(tmp_path, waves(1.7), cut=40)
    with pytest.raises(switch_stress.BenchError, match="cannot judge.*cut short"):
        switch_stress.judge(run, 1.98)
    (run.folder / "run.raw").unlink()
    with pytest.raises(switch_stress.BenchError, match="cannot judge.*no waveform"):
        switch_stress.judge(run, 1.98)


def gate_log(folder, **values):
    (folder / "run.log").write_text("".join(f"gate_{net} = {value}\n" for net, value in values.items()))


@pytest.mark.parametrize("order", ["first", "last"])
def test_crosscheck_takes_the_larger_switch_in_either_order(tmp_path, order):
    run = switch_stress.Run("pair", "sine", tmp_path, tmp_path / "deck.sp", tmp_path / "net.spice")
    rows = [("xdut.x0", (1.70, 1.60, 0.5)), ("xdut.x1", (1.60, 1.72, 0.5))]
    table = dict(rows if order == "first" else rows[::-1])
    known = {"xdut.x0": "switch", "xdut.x1": "switch", "xdut.x2": "inv1n"}
    gate_log(tmp_path, vin=1.7205, out=1.61)
    assert switch_stress.crosscheck(run, table, known, ["vin", "out"]) == (1.72, 1.7205)


def test_crosscheck_refuses_a_disagreement_or_a_missing_figure(tmp_path):
    run = switch_stress.Run("pair", "sine", tmp_path, tmp_path / "deck.sp", tmp_path / "net.spice")
    table = {"xdut.x0": (1.70, 1.60, 0.5)}
    known = {"xdut.x0": "switch"}
    gate_log(tmp_path, vin=1.7021, out=1.6)
    with pytest.raises(switch_stress.BenchError, match="the check gives the switch 1.7000 V, ngspice 1.7021 V"):
        switch_stress.crosscheck(run, table, known, ["vin", "out"])
    gate_log(tmp_path, vin=1.7019, out=1.6)
    switch_stress.crosscheck(run, table, known, ["vin", "out"])
    gate_log(tmp_path, vin=1.7)
    with pytest.raises(switch_stress.BenchError, match="printed no gate_out"):
        switch_stress.crosscheck(run, table, known, ["vin", "out"])
    with pytest.raises(switch_stress.BenchError, match="no switch device"):
        switch_stress.crosscheck(run, table, {"xdut.x0": "inv1n"}, ["vin"])


def test_stress_bench_refuses_unknown_cells_and_missing_netlists(tmp_path, capsys):
    assert switch_stress.main(["nokit_switch", "--out", str(tmp_path)]) == 2
    assert "no cell named 'nokit_switch'" in capsys.readouterr().err
    assert switch_stress.main(["bootstrap_switch", "--netlist", str(tmp_path / "none.spice"),
                               "--out", str(tmp_path)]) == 2
    assert "no netlist at" in capsys.readouterr().err


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the clock nets of the driver overshoot their rails at the clock edges, which puts the "
                          "devices on them over 1.98 V at ff_hot; listed as open:miss:switch_device_voltage")
def test_bootstrap_switch_keeps_every_device_within_the_limit(tmp_path, monkeypatch):
    for command in ([sys.executable, "-m", "kadcell.build", "bootstrap_switch"],
                    ["signoff", "extract", "signoff/frontend.toml", "bootstrap_switch"]):
        subprocess.run(command, cwd=ROOT, check=True, capture_output=True, text=True)
    # one period holds both edges of the switch, so the run is cut to one to save time
    monkeypatch.setattr(switch_stress, "PERIODS", 1)
    assert switch_stress.main(["bootstrap_switch", "--out", str(tmp_path)]) == 0
