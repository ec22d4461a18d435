import pytest

from kadcell import ngspice, switch_bench
from kadcell.ngspice import SimulationError

NETLIST = """* two switches in parallel
.subckt sw vin out phi vdd vss
X0 vin g out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 out g2 vin vss sky130_fd_pr__nfet_01v8
+ w=4 l=0.15
X2 g phi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2
C0 vin 0 1f
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "sw.spice"
    path.write_text(text)
    return path


def test_devices_and_gate_area(tmp_path):
    found = switch_bench.devices(write(tmp_path, NETLIST), "sw")
    assert [entry[0] for entry in found] == ["X0", "X1", "X2"]
    assert switch_bench.gate_area(found) == pytest.approx(2 * 0.15 + 4 * 0.15 + 2 * 0.15)


@pytest.mark.parametrize("first, second", [("w=2", "w=4"), ("w=4", "w=2")])
def test_main_switch_is_the_widest_in_either_order(tmp_path, first, second):
    text = NETLIST.replace("w=2 l=0.15", first + " l=0.15", 1).replace("+ w=4", "+ " + second)
    found = switch_bench.devices(write(tmp_path, text), "sw")
    ports = switch_bench.wiring(write(tmp_path, text), "sw")
    switch = switch_bench.main_switch(found, ports)
    assert switch["w"] == 4.0
    assert switch["name"] == ("X0" if first == "w=4" else "X1")


def test_main_switch_sums_its_fingers(tmp_path):
    text = NETLIST.replace("X1 out g2 vin", "X1 out g vin").replace("+ w=4", "+ w=2")
    found = switch_bench.devices(write(tmp_path, text), "sw")
    switch = switch_bench.main_switch(found, switch_bench.wiring(write(tmp_path, text), "sw"))
    assert (switch["w"], switch["m"], switch["gate"]) == (2.0, 2, "g")


def test_garbled_size_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="cannot read the size"):
        switch_bench.devices(write(tmp_path, NETLIST.replace("w=2", "w=2x")), "sw")


def test_missing_size_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="gives no w or l"):
        switch_bench.devices(write(tmp_path, NETLIST.replace(" w=2 l=0.15", "")), "sw")


def test_ports_must_have_roles(tmp_path):
    with pytest.raises(SimulationError, match="clock"):
        switch_bench.wiring(write(tmp_path, NETLIST.replace("phi vdd vss", "en vdd vss", 1)), "sw")
    with pytest.raises(SimulationError, match="input"):
        switch_bench.wiring(write(tmp_path, NETLIST.replace("vin out phi", "vin a out phi", 1)), "sw")
    with pytest.raises(SimulationError, match="no subcircuit"):
        switch_bench.wiring(write(tmp_path, NETLIST), "nokit_switch")
    with pytest.raises(SimulationError, match="no netlist"):
        switch_bench.wiring(tmp_path / "none.spice", "sw")


def test_figures_must_be_whole():
    text = "drop_bs_0.9 = 4.1e-03\ngate_0.9 = 2.61\n"
    assert ngspice.figures(text, ["drop_bs_0.9", "gate_0.9"]) == {"drop_bs_0.9": 4.1e-3, "gate_0.9": 2.61}
    with pytest.raises(SimulationError, match="missing"):
        ngspice.figures(text, ["drop_bs_0.9", "drop_tg_0.9"])
    with pytest.raises(SimulationError, match="twice"):
        ngspice.figures(text + "gate_0.9 = 2.6\n", ["gate_0.9"])
    with pytest.raises(SimulationError, match="garbled"):
        ngspice.figures("gate_0.9 = \n", ["gate_0.9"])
    with pytest.raises(SimulationError, match="nan"):
        ngspice.figures("gate_0.9 = nan\n", ["gate_0.9"])


def test_unknown_corner_is_refused():
    with pytest.raises(SimulationError, match="unknown corner nokit_corner"):
        ngspice.pick(["tt", "nokit_corner"])


def test_sampling_instants_sit_on_the_falling_edge():
    assert switch_bench.sampling_instant(0) == pytest.approx(50.05)
    assert switch_bench.sampling_instant(2) - switch_bench.sampling_instant(1) == pytest.approx(50.0)


def test_convergence_fallbacks_pass_and_errors_do_not():
    ngspice.check("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
                  "Note: Transient op finished successfully\n")
    with pytest.raises(SimulationError, match="reported"):
        ngspice.check("Warning: source stepping failed\nError: transient op failed\n")
    with pytest.raises(SimulationError, match="reported"):
        ngspice.check("Warning: gmin stepping failed twice over\n")


@pytest.mark.parametrize("delay, pedestal", [(0.8, -0.004), (-0.3, 0.002)])
def test_aperture_recovers_a_delay_and_a_pedestal(delay, pedestal):
    errors = []
    for phase in (0, 45, 90, 135):
        for sample in range(4):
            true = switch_bench.sine(switch_bench.sampling_instant(sample), phase)
            held = switch_bench.sine(switch_bench.sampling_instant(sample) + delay, phase) + pedestal
            errors.append({"phase": phase, "sample": sample, "input": true, "error": held - true})
    fit = switch_bench.aperture(errors)
    assert fit["delay_ns"] == pytest.approx(delay, abs=0.002)
    assert fit["pedestal"] == pytest.approx(pedestal, abs=1e-5)
    assert fit["residual"] < 1e-4


@pytest.fixture(scope="module")
def switch_at_tt(tmp_path_factory):
    netlist = ngspice.ROOT / "netlists" / "bootstrap_switch.spice"
    corner = ngspice.pick(["tt"])[0]
    folder = tmp_path_factory.mktemp("switch_ron")
    summary = switch_bench.on_resistance("bootstrap_switch", netlist, corner, folder, levels=[0.9])
    switch = summary["switch"]
    row = summary["rows"][0]
    lone = switch_bench.lone_switch(corner, switch["w"], switch["l"], row["gate"], 0.9, folder / "lone",
                                    multiplier=switch["m"])
    return summary, row, lone


def test_on_resistance_agrees_with_the_operating_point(switch_at_tt):
    _, row, lone = switch_at_tt
    assert row["bs"] == pytest.approx(lone["resistance"], rel=0.03)


def test_on_resistance_agrees_with_the_hand_value(switch_at_tt):
    summary, row, lone = switch_at_tt
    switch = summary["switch"]
    hand = switch_bench.hand_on_resistance(switch["w"] * switch["m"], switch["l"], row["gate"] - 0.9, lone["vth"])
    print(f"\nron at 0.9 V, tt: {row['bs']:.1f} Ohm measured, {lone['resistance']:.1f} Ohm from .op, "
          f"{hand:.1f} Ohm by 1/(mu Cox W/L (Vgs - Vth))")
    assert hand == pytest.approx(row["bs"], rel=0.35)


def test_hand_value_refuses_an_off_switch_and_another_length():
    with pytest.raises(SimulationError, match="not on"):
        switch_bench.hand_on_resistance(16, 0.15, 0.5, 0.6)
    with pytest.raises(SimulationError, match="L = 0.15 um"):
        switch_bench.hand_on_resistance(16, 0.5, 1.5, 0.6)
    assert 2 * switch_bench.hand_on_resistance(16, 0.15, 1.6, 0.6) == pytest.approx(
        switch_bench.hand_on_resistance(16, 0.15, 1.1, 0.6))


def test_bench_that_cannot_run_exits_2(tmp_path, capsys):
    assert switch_bench.main(["bootstrap_switch", "--netlist", str(tmp_path / "none.spice"),
                              "--out", str(tmp_path)]) == 2
    assert "no netlist" in capsys.readouterr().err
    assert switch_bench.main(["bootstrap_switch", "--corners", "nokit_corner", "--out", str(tmp_path)]) == 2
    assert "unknown corner nokit_corner" in capsys.readouterr().err
