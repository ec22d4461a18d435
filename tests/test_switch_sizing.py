import sys
from pathlib import Path

import pytest

from kadcell import catalog, ngspice
from kadcell.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "netlists" / "bottom_plate_switch.spice"
SS_COLD = {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40.0}
sys.path.insert(0, str(ROOT / "benches"))

import switch_sizing  # noqa: E402

MEASURED = {"sample": 1.39998, "ref_before": 0.4, "ref_during": 0.3985, "in_before": 1.4, "in_during": 1.397,
            "gate_in": 2.75, "phi1_off": 34.65e-9, "gate_off": 35.5e-9, "phi2_on": 36.15e-9, "ref_on": 36.6e-9,
            "acquisition": 2e-5}


def printed(values, skip=None):
    return "".join(f"{name} = {value:.6e}\n" for name, value in values.items() if name != skip)


# figures of one run

def test_figures_from_the_measures():
    result = switch_sizing.results(printed(MEASURED), 0, 0.6e-12)
    assert result["reference"] == "vrefn"
    assert result["r_reference_ohm"] == pytest.approx(150.0)
    assert result["tau_reference_ns"] == pytest.approx(0.09)
    assert result["r_input_ohm"] == pytest.approx(300.0)
    assert result["tau_input_ns"] == pytest.approx(0.18)
    assert result["gate_input_v"] == pytest.approx(2.75)
    assert result["acquisition_error_uv"] == pytest.approx(20.0, abs=1e-6)
    assert result["acquisition_limit_uv"] == pytest.approx(1e6 / 8192)
    assert result["off_delay_ns"] == pytest.approx(0.85)
    assert result["on_delay_ns"] == pytest.approx(0.45)
    assert result["clearance_ns"] == pytest.approx(1.5 + 0.45 - 0.85)
    assert switch_sizing.results(printed(MEASURED), 1, 0.6e-12)["reference"] == "vrefp"


@pytest.mark.parametrize("text, message", [
    (printed(MEASURED, skip="gate_off"), "1 figures missing, first gate_off"),
    (printed(MEASURED, skip="gate_in"), "1 figures missing, first gate_in"),
    (printed(MEASURED).replace("gate_in = 2.750000e+00", "gate_in = 2.75 V"), "garbled figure: 'gate_in = 2.75 V'"),
    (printed(MEASURED).replace("gate_in = 2.750000e+00", "gate_in = "), "garbled figure: 'gate_in ='"),
    (printed(MEASURED).replace("2.750000e+00", "1e999"), "gate_in is inf"),
    (printed(MEASURED) + "gate_in = 2.7\n", "gate_in printed twice"),
    (printed(MEASURED) + "sample = 1.4\n", "sample printed twice"),
    (printed(MEASURED).replace("1.397000e+00", "nan"), "garbled figure: 'in_during = nan'"),
    (printed(MEASURED).replace("1.397000e+00", "1e999"), "in_during is inf"),
    ("Error: no such vector xdut.gate\n" + printed(MEASURED), "ngspice reported: Error: no such vector"),
    ("", "11 figures missing"),
])
def test_garbled_output_is_refused(text, message):
    with pytest.raises(SimulationError, match=message):
        switch_sizing.results(text, 0, 0.6e-12)


def test_a_plate_that_the_probe_raises_is_refused():
    for changes in (dict(ref_during=0.4001), dict(in_during=1.4001)):
        with pytest.raises(SimulationError, match="did not hold it"):
            switch_sizing.figures(dict(MEASURED, **changes), 0, 0.6e-12)


# limits

def good_result(**changes):
    result = {"tau_reference_ns": 0.09, "clearance_ns": 0.8, "acquisition_error_uv": 20.0,
              "acquisition_limit_uv": 122.07, "r_reference_ohm": 150.0, "r_input_ohm": 260.0}
    result.update(changes)
    return result


@pytest.mark.parametrize("changes, message", [
    (dict(tau_reference_ns=0.1001), "reference time constant 0.1001 ns is above 0.1 ns"),
    (dict(clearance_ns=0.0), "turns on before the input switch is off"),
    (dict(acquisition_error_uv=122.08), "misses 13-bit accuracy"),
    (dict(r_reference_ohm=150.0 * 1.251), "against 150.0 Ohm for the lone device"),
    (dict(r_reference_ohm=150.0 * 0.799), "against 150.0 Ohm for the lone device"),
    (dict(r_input_ohm=260.0 * 1.251), "input resistance 325.3 Ohm against 260.0 Ohm for the lone device"),
    (dict(r_input_ohm=260.0 * 0.799), "input resistance 207.7 Ohm against 260.0 Ohm for the lone device"),
])
def test_each_limit_just_past_its_edge(changes, message):
    assert switch_sizing.problems(good_result(), 150.0, 260.0) == []
    assert switch_sizing.problems(good_result(tau_reference_ns=0.0999, clearance_ns=0.001,
                                              acquisition_error_uv=122.06), 150.0, 260.0) == []
    found = switch_sizing.problems(good_result(**changes), 150.0, 260.0)
    assert len(found) == 1 and message in found[0]


@pytest.mark.parametrize("ratio", [1.249, 0.801, 1.0])
def test_input_resistance_inside_the_window_passes(ratio):
    assert switch_sizing.problems(good_result(r_input_ohm=260.0 * ratio), 150.0, 260.0) == []


def test_input_resistance_of_a_run_without_a_lone_device_is_not_compared():
    assert switch_sizing.problems(good_result(r_input_ohm=1e6), 150.0) == []


# decks

def test_cell_deck_measures_the_gate_during_the_input_probe(monkeypatch):
    monkeypatch.setattr(ngspice, "model_library", lambda: "models")
    cell = catalog.find("bottom_plate_switch")
    ports = list(cell.ports)
    text = switch_sizing.deck(cell, SS_COLD, SCHEMATIC, ports, 0, 0.9, 0.6e-12)
    assert "meas tran in_during find v(bp) at=7.89e-08" in text
    assert "meas tran gate_in find v(xdut.gate) at=7.89e-08" in text
    assert "xdut vin bp vrefp vrefn d phi1 phi2 vdd 0 bottom_plate_switch" in text
    assert ".lib \"models\" ss" in text and ".temp -40" in text and "vvin vin 0 0.9" in text


def test_lone_input_switch_has_the_drawn_size_and_the_measured_gate(monkeypatch):
    monkeypatch.setattr(ngspice, "model_library", lambda: "models")
    cell = catalog.find("bottom_plate_switch")
    text = switch_sizing.lone_deck(switch_sizing.drawn(cell, "switch"), SS_COLD, 0.9, 2.269)
    lines = text.splitlines()
    assert "x1 drain gate source body sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 m=2" in lines
    assert {"vd drain 0 0.91", "vs source 0 0.9", "vg gate 0 2.269", "vb body 0 0"} <= set(lines)
    assert ".lib \"models\" ss" in lines and ".temp -40" in lines


def test_lone_reference_switches_sit_at_their_reference_and_rail(monkeypatch):
    monkeypatch.setattr(ngspice, "model_library", lambda: "models")
    cell = catalog.find("bottom_plate_switch")
    pmos = switch_sizing.lone_deck(switch_sizing.drawn(cell, "refp"), SS_COLD, 1.4, 0.0).splitlines()
    assert "x1 drain gate source body sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=15" in pmos
    assert {"vd drain 0 1.39", "vs source 0 1.4", "vg gate 0 0", "vb body 0 1.62"} <= set(pmos)
    nmos = switch_sizing.lone_deck(switch_sizing.drawn(cell, "refn"), SS_COLD, 0.4, 1.62).splitlines()
    assert "x1 drain gate source body sky130_fd_pr__nfet_01v8 w=2.55 l=0.15 m=4" in nmos
    assert {"vd drain 0 0.41", "vs source 0 0.4", "vg gate 0 1.62", "vb body 0 0"} <= set(nmos)


def test_a_device_the_cell_does_not_draw_is_refused():
    with pytest.raises(SimulationError, match="draws no device nokit"):
        switch_sizing.drawn(catalog.find("bottom_plate_switch"), "nokit")


# exit status

def fake_bench(monkeypatch, single_input):
    def measure(cell, corner, netlist, ports, folder, d, vin, group):
        return switch_sizing.figures(MEASURED, d, group)

    monkeypatch.setattr(switch_sizing, "measure", measure)
    monkeypatch.setattr(switch_sizing, "reference_device", lambda cell, corner, folder, d: 150.0)
    monkeypatch.setattr(switch_sizing, "input_device", lambda cell, corner, folder, vin, gate: single_input)


def test_bench_passes_with_every_figure_inside(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, 300.0)
    assert switch_sizing.main(["bottom_plate_switch", "--netlist", str(SCHEMATIC), "--out", str(tmp_path)]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines() if line.startswith("bottom_plate")]
    assert [row[1] for row in rows] == ["up", "down", "middle"]
    assert [row[7] for row in rows] == ["300.0"] * 3


def test_bench_fails_with_status_1_on_a_figure(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, 300.0 / 1.26)
    assert switch_sizing.main(["bottom_plate_switch", "--netlist", str(SCHEMATIC), "--out", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "bottom_plate_switch middle: input resistance 300.0 Ohm against 238.1 Ohm for the lone device" in out
    assert out.count("input resistance") == 3


def test_bench_that_cannot_run_exits_with_status_2(tmp_path, capsys):
    assert switch_sizing.main(["bottom_plate_switch", "--corner", "nokit", "--out", str(tmp_path)]) == 2
    assert "unknown corner nokit" in capsys.readouterr().err
    assert switch_sizing.main(["nokit_switch", "--out", str(tmp_path)]) == 2
    assert "nokit_switch" in capsys.readouterr().err
    assert switch_sizing.main(["bottom_plate_switch_fixed", "--out", str(tmp_path)]) == 2
    assert "not a bottom-plate switch with a d input" in capsys.readouterr().err
    assert switch_sizing.main(["bottom_plate_switch", "--netlist", str(tmp_path / "none.spice"),
                               "--out", str(tmp_path)]) == 2
    assert "no netlist at" in capsys.readouterr().err

    wrong = tmp_path / "wrong.spice"
    wrong.write_text(SCHEMATIC.read_text().replace(" vdd vss\n", " vdd\n", 1))
    assert switch_sizing.main(["bottom_plate_switch", "--netlist", str(wrong), "--out", str(tmp_path)]) == 2
    assert "the extracted bottom_plate_switch has ports" in capsys.readouterr().err


def test_bench_that_ngspice_fails_exits_with_status_2(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert switch_sizing.main(["bottom_plate_switch", "--netlist", str(SCHEMATIC), "--out", str(tmp_path)]) == 2
    assert "ngspice is not on the PATH" in capsys.readouterr().err
