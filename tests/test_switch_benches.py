import math
import subprocess
import sys
from pathlib import Path

import pytest

from kadcell import catalog, ngspice
from kadcell import device_voltages as dv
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
    single = switch_stress.cases(BootstrapSwitch("b"), 1.98)
    assert [case for case, _, _ in single] == ["sine"]
    assert "cload out 0 6e-13" in single[0][1]
    pair = switch_stress.cases(BottomPlateSwitch("g"), 1.98)
    assert [case for case, _, _ in pair] == ["d0", "d1"]
    assert "vd d 0 0" in pair[0][1] and "vd d 0 1.98" in pair[1][1]
    assert pair[0][2] == "xdut vin bp vrefp vrefn d phi1 phi2 vdd 0 g"
    fixed = switch_stress.cases(BottomPlateSwitch("f", fixed=True), 1.98)
    assert [case for case, _, _ in fixed] == ["fixed"]
    assert {"cloadp bpp 0 3e-13", "cloadn bpn 0 3e-13"} <= set(fixed[0][1])
    with pytest.raises(switch_stress.BenchError, match="input_pair is neither"):
        switch_stress.cases(catalog.find("input_pair"), 1.98)


def test_corner_comes_from_the_locked_limits():
    corner = ngspice.pick([switch_stress.CORNER])[0]
    assert (corner["process"], corner["vdd"], corner["temp"]) == ("ff", 1.98, 85)
    text = switch_stress.deck(BootstrapSwitch("pair"), "sine", [], "xdut vin out phi vdd 0 pair",
                              CASES / "extracted.spice", corner, Path("/models.lib"))
    assert '.lib "/models.lib" ff' in text and ".temp 85" in text and "vvdd vdd 0 1.98" in text
    assert "let junction_charge = vecmax(v(xdut.top) - v(vdd))" in text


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
    code, table, figures, over = switch_stress.judge(make_run(tmp_path / "a", waves(1.70, phib_peak=1.981)), 1.98)
    assert code == 1
    assert figures["worst_device"] == "xdut.x2" and figures["worst_voltage"] == "1.9810"
    assert {(device, figure) for device, figure, _, _ in over} == {
        ("xdut.x2", "vds"), ("xdut.x2", "vdb"), ("xdut.x2", "vgd"), ("xdut.x3", "vgs")}
    assert (table["xdut.x0"]["vgs"], table["xdut.x0"]["vgd"], table["xdut.x0"]["vgb"]) == (1.7, 1.7, 0.0)
    code, _, figures, over = switch_stress.judge(make_run(tmp_path / "b", waves(1.70, phib_peak=1.98)), 1.98)
    assert code == 0 and figures["worst_voltage"] == "1.9800" and over == []


def test_garbled_or_missing_waveform_cannot_be_judged(tmp_path):
    run = make_run(tmp_path, waves(1.7), cut=40)
    with pytest.raises(switch_stress.BenchError, match="cannot judge.*cut short"):
        switch_stress.judge(run, 1.98)
    (run.folder / "run.raw").unlink()
    with pytest.raises(switch_stress.BenchError, match="cannot judge.*no waveform"):
        switch_stress.judge(run, 1.98)


def printed_run(tmp_path, **values):
    run = switch_stress.Run("pair", "sine", tmp_path, tmp_path / "deck.sp", tmp_path / "net.spice")
    run.output = "".join(f"{name} = {value}\n" for name, value in values.items())
    return run


def row(vgs=0.5, vgd=0.5, vdb=0.0, vsb=0.0):
    return {"vgs": vgs, "vgd": vgd, "vds": 0.5, "vdb": vdb, "vsb": vsb, "vgb": None, "fwd": 0.0}


KNOWN = {"xdut.x0": "switch", "xdut.x1": "switch", "xdut.x2": "charge", "xdut.x3": "charge", "xdut.x4": "inv1n"}


@pytest.mark.parametrize("order", ["first", "last"])
def test_crosscheck_takes_the_larger_device_in_either_order(tmp_path, order):
    rows = [("xdut.x0", row(1.70, 1.60)), ("xdut.x1", row(1.60, 1.72)), ("xdut.x2", row(vdb=1.30, vsb=-0.01)),
            ("xdut.x3", row(vdb=-0.01, vsb=1.35)), ("xdut.x4", row(1.9, 1.9, 1.9, 1.9))]
    table = dict(rows if order == "first" else rows[::-1])
    run = printed_run(tmp_path, gate_vin=1.7205, gate_out=1.61, junction_charge=1.3510)
    assert switch_stress.crosscheck(run, table, KNOWN, ["vin", "out"]) == {
        "switch_gate": (1.72, 1.7205), "charge_junction": (1.35, 1.3510)}


def test_crosscheck_refuses_a_disagreement_or_a_missing_figure(tmp_path):
    table = {"xdut.x0": row(1.70, 1.60), "xdut.x2": row(vdb=1.35, vsb=0.0)}
    known = {"xdut.x0": "switch", "xdut.x2": "charge"}
    run = printed_run(tmp_path, gate_vin=1.7021, gate_out=1.6, junction_charge=1.35)
    with pytest.raises(switch_stress.BenchError, match="the check gives switch_gate 1.7000 V, ngspice 1.7021 V"):
        switch_stress.crosscheck(run, table, known, ["vin", "out"])
    run = printed_run(tmp_path, gate_vin=1.7019, gate_out=1.6, junction_charge=1.35)
    switch_stress.crosscheck(run, table, known, ["vin", "out"])

    run = printed_run(tmp_path, gate_vin=1.7, gate_out=1.6, junction_charge=1.3479)
    with pytest.raises(switch_stress.BenchError, match="charge_junction 1.3500 V, ngspice 1.3479 V"):
        switch_stress.crosscheck(run, table, known, ["vin", "out"])
    run = printed_run(tmp_path, gate_vin=1.7, gate_out=1.6)
    with pytest.raises(switch_stress.BenchError, match="printed no junction_charge"):
        switch_stress.crosscheck(run, table, known, ["vin", "out"])
    run = printed_run(tmp_path, gate_vin=1.7, junction_charge=1.35)
    with pytest.raises(switch_stress.BenchError, match="printed no gate_out"):
        switch_stress.crosscheck(run, table, known, ["vin", "out"])
    with pytest.raises(switch_stress.BenchError, match="no switch device"):
        switch_stress.crosscheck(run, table, {"xdut.x0": "inv1n", "xdut.x2": "charge"}, ["vin"])
    with pytest.raises(switch_stress.BenchError, match="no charge device"):
        switch_stress.crosscheck(run, table, {"xdut.x0": "switch"}, ["vin"])


def test_boosted_devices_are_the_switch_and_the_gate_net(tmp_path):
    run = make_run(tmp_path, waves(1.7))
    report = switch_stress.Report(run, 1, {}, {}, [("xdut.x2", "vds", 1.99, ("xdut.phib", "0")),
                                                  ("xdut.x0", "vgb", 2.3, ("xdut.gate", "0")),
                                                  ("xdut.x1", "vgb", 2.4, ("xdut.gate", "0"))])
    report.known = switch_stress.names(CASES / "schematic.spice", CASES / "extracted.spice")
    report.devices = switch_stress.devices_of(run)
    assert switch_stress.boosted(report) == ["xdut.x0", "xdut.x1"]
    assert switch_stress.boosted_over(report) == {("switch", "vgb"): 2.4}
    assert switch_stress.over_nets(report) == ["gate", "phib"]


def test_thresholds_of_the_check_bound_the_kit(tmp_path):
    schematics = [ROOT / "netlists" / f"{cell}.spice"
                  for cell in ("bootstrap_switch", "bottom_plate_switch", "bottom_plate_switch_fixed")]
    values = switch_stress.thresholds(schematics, ngspice.corners().values(), tmp_path)
    for kind in ("nfet", "pfet"):
        largest = max(value for key, value in values.items() if key[1] == kind)
        assert largest <= dv.THRESHOLD[kind] < largest + 1e-3
        ff_hot = max(value for key, value in values.items() if key[:2] == ("ff_hot", kind) and key[4] == 0)
        assert ff_hot < dv.THRESHOLD[kind] - 0.15


def test_stress_bench_refuses_unknown_cells_and_missing_netlists(tmp_path, capsys):
    assert switch_stress.main(["nokit_switch", "--out", str(tmp_path)]) == 2
    assert "no cell named 'nokit_switch'" in capsys.readouterr().err
    assert switch_stress.main(["bootstrap_switch", "--netlist", str(tmp_path / "none.spice"),
                               "--out", str(tmp_path)]) == 2
    assert "no netlist at" in capsys.readouterr().err


# the run of make stress, cut to one period of bootstrap_switch; the lists below are its results

OVER_NETS = ["adown", "adownmid", "bottom", "gate", "gdown", "hold", "holdmid", "mid", "pgate", "phi", "phib",
             "phid", "phie", "phif", "top"]
BOOSTED = ["charge", "connect", "follow", "input", "protect", "switch"]
BOOSTED_OVER = {
    ("charge", "vgd"): 1.9921, ("charge", "vgs"): 1.9921,
    ("connect", "vdb"): 1.9921, ("connect", "vds"): 1.9921, ("connect", "vgd"): 1.9939, ("connect", "vgs"): 1.9939,
    ("connect", "vsb"): 1.9921,
    ("follow", "vdb"): 1.9950, ("follow", "vds"): 1.9945, ("follow", "vgd"): 1.9939,
    ("protect", "vdb"): 3.1007, ("protect", "vgd"): 1.9917, ("protect", "vgs"): 1.9917, ("protect", "vsb"): 3.1007,
    ("switch", "vgb"): 2.4657,
}


def one_period(cell, folder):
    for command in ([sys.executable, "-m", "kadcell.build", cell],
                    ["signoff", "extract", "signoff/frontend.toml", cell]):
        subprocess.run(command, cwd=ROOT, check=True, capture_output=True, text=True)
    # one period holds both edges of the switch, so the run is cut to one to save time
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(switch_stress, "PERIODS", 1)
        status, reports = switch_stress.bench([cell, "--out", str(folder)])
    # not an assertion, so that a bench that cannot run errors instead of passing as an expected failure
    if status not in (0, 1):
        raise RuntimeError(f"the stress bench cannot run on {cell} (exit status {status})")
    return status, reports[0]


@pytest.fixture(scope="module")
def stress_run(tmp_path_factory):
    return one_period("bootstrap_switch", tmp_path_factory.mktemp("stress"))


def test_bootstrap_switch_fails_on_the_listed_nets(stress_run):
    status, report = stress_run
    assert status == 1
    assert switch_stress.over_nets(report) == OVER_NETS
    assert sorted({report.known[name] for name in switch_stress.boosted(report)}) == BOOSTED
    found = switch_stress.boosted_over(report)
    assert set(found) == set(BOOSTED_OVER)
    for key, value in found.items():
        assert value == pytest.approx(BOOSTED_OVER[key], abs=5e-3), key


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="protect's drain-body junction on the boosted gate net, the switch's gate-body voltage "
                          "as it turns off and clock-edge overshoot on gate and pgate put boosted devices over "
                          "1.98 V at ff_hot; listed as open:miss:switch_protect_junction, "
                          "open:miss:switch_gate_body_off and open:miss:switch_device_voltage")
def test_boosted_devices_stay_within_the_limit(stress_run):
    _, report = stress_run
    assert switch_stress.boosted_over(report) == {}


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the clock nets of the driver overshoot their rails at the clock edges, which puts the "
                          "devices on them over 1.98 V at ff_hot; listed as open:miss:switch_device_voltage")
def test_bootstrap_switch_keeps_every_device_within_the_limit(stress_run):
    status, _ = stress_run
    assert status == 0



@pytest.fixture(scope="module")
def small_stress_run(tmp_path_factory):
    return one_period("bootstrap_switch_small", tmp_path_factory.mktemp("stress_small"))[1]


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="top falls below vdd after the switch opens and forward-biases the source-body junction "
                          "of charge by about 0.58 V at ff_hot in bootstrap_switch_small; listed as "
                          "open:miss:switch_charge_forward")
def test_small_switch_keeps_the_charge_junction_reverse_biased(small_stress_run):
    report = small_stress_run
    charge = [name for name, known in report.known.items() if known == "charge"]
    if not charge:
        raise RuntimeError("the extracted bootstrap_switch_small has no device named charge")
    assert max(report.table[name]["fwd"] for name in charge) <= dv.FORWARD
