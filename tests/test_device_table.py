import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from kadcell import devices, ngspice
from kadcell.devices import TableError
from kadcell.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "device_table"
sys.path.insert(0, str(ROOT / "design"))

import device_table  # noqa: E402

BOLTZMANN = 1.380649e-23
TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27.0}


def small():
    return devices.load(CASES / "small.csv")


def small_text():
    return (CASES / "small.csv").read_text()


def write_case(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    return path


# reader

def test_lookup_at_a_swept_point_gives_the_row():
    figures = devices.lookup(small(), "nfet_01v8", "tt", 0.5, 4.0)
    assert figures["vgs_v"] == pytest.approx(0.8)
    assert figures["gm_id"] == pytest.approx(10)
    assert figures["id_a"] == pytest.approx(4e-5)
    assert figures["l_um"] == 0.5 and figures["device"] == "nfet_01v8" and figures["corner"] == "tt"


def test_lookup_interpolates_on_log_axes():
    # 2 uA/um lies halfway between 1 and 4 on a log axis, so each figure is the geometric mean
    figures = devices.lookup(small(), "nfet_01v8", "tt", 0.5, 2.0)
    assert figures["vgs_v"] == pytest.approx(math.sqrt(0.5 * 0.8))
    assert figures["gm_id"] == pytest.approx(math.sqrt(20 * 10))
    assert figures["id_a"] == pytest.approx(2e-5)
    assert figures["gamma"] == pytest.approx(math.sqrt(2 * 2.5))
    assert figures["current_density_ua_per_um"] == 2.0

    upper = devices.lookup(small(), "nfet_01v8", "tt", 0.5, 8.0)
    assert upper["vgs_v"] == pytest.approx(math.sqrt(0.8 * 1.1))


def test_lookup_keeps_corners_and_devices_apart():
    assert devices.lookup(small(), "nfet_01v8", "ss_cold", 0.5, 1.0)["vgs_v"] == pytest.approx(0.6)
    assert devices.lookup(small(), "pfet_01v8", "tt", 0.5, 1.0)["vgs_v"] == pytest.approx(1.1)
    assert devices.lookup(small(), "nfet_01v8", "tt", 1.0, 1.0)["vgs_v"] == pytest.approx(0.6)


@pytest.mark.parametrize("density", [1.0, 16.0])
def test_lookup_takes_the_ends_of_the_range(density):
    devices.lookup(small(), "nfet_01v8", "tt", 0.5, density)


@pytest.mark.parametrize("density", [0.999, 16.02, 0.01, 100.0, 0.0, -2.0, math.nan])
def test_lookup_refuses_a_density_outside_the_sweep(density):
    with pytest.raises(TableError, match="outside the swept range 1 to 16 uA/um"):
        devices.lookup(small(), "nfet_01v8", "tt", 0.5, density)


def test_lookup_refuses_a_density_outside_a_shorter_curve():
    with pytest.raises(TableError, match="outside the swept range 1 to 4 uA/um"):
        devices.lookup(small(), "nfet_01v8", "tt", 1.0, 5.0)


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "nokit", "NFET_01V8"])
def test_lookup_refuses_an_unknown_device(device):
    with pytest.raises(TableError, match="unknown device"):
        devices.lookup(small(), device, "tt", 0.5, 2.0)


@pytest.mark.parametrize("corner", ["ff_hot", "typical", ""])
def test_lookup_refuses_an_unknown_corner(corner):
    with pytest.raises(TableError, match="unknown corner"):
        devices.lookup(small(), "nfet_01v8", corner, 0.5, 2.0)


def test_lookup_refuses_a_device_missing_at_a_corner():
    with pytest.raises(TableError, match="holds no pfet_01v8 at ss_cold"):
        devices.lookup(small(), "pfet_01v8", "ss_cold", 0.5, 2.0)


@pytest.mark.parametrize("length", [0.75, 0.15, 0.5001])
def test_lookup_refuses_a_length_that_was_not_swept(length):
    with pytest.raises(TableError, match=r"was not swept \(L in um: 0.5, 1\)"):
        devices.lookup(small(), "nfet_01v8", "tt", length, 2.0)


def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(TableError, match="cannot read the device table"):
        devices.load(tmp_path / "absent.csv")


def test_load_refuses_a_binary_file(tmp_path):
    path = tmp_path / "table.csv"
    path.write_bytes(b"# generated\n\xff\xfe\x00")
    with pytest.raises(TableError, match="not a text file"):
        devices.load(path)


def test_load_refuses_a_folder(tmp_path):
    with pytest.raises(TableError, match="cannot read the device table"):
        devices.load(tmp_path)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.split("\n", 1)[1], "first line must be the comment"),
    (lambda text: "", "first line must be the comment"),
    (lambda text: "\x00\x01garbage\n", "first line must be the comment"),
    (lambda text: text.split("\n", 1)[0] + "\n", "line 2 is not the header"),
    (lambda text: text.replace(",gm_id,", ",gmid,"), "line 2 is not the header"),
    (lambda text: text.replace(",gm_id,gm_gds,", ",gm_gds,gm_id,"), "line 2 is not the header"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "holds no point"),
    (lambda text: text.replace(",0.8,0.6,0.12,", ",0.8,0.12,"), "line 4 has 18 fields, the header 19"),
    (lambda text: text.replace(",0.8,0.6,0.12,", ",0.8,0.6,0.12,7,"), "line 4 has 20 fields"),
    (lambda text: text.replace(",0.8,0.6,0.12,", ",0.8x,0.6,0.12,"), "vgs_v is '0.8x', not a number"),
    (lambda text: text.replace(",0.8,0.6,0.12,", ",,0.6,0.12,"), "vgs_v is '', not a number"),
    (lambda text: text.replace(",0.8,0.6,0.12,", ",-0.8,0.6,0.12,"), "vgs_v is -0.8, not a positive number"),
    (lambda text: text.replace(",0.8,0.6,0.12,", ",0,0.6,0.12,"), "vgs_v is 0, not a positive number"),
    (lambda text: text.replace(",0.8,0.6,0.12,", ",nan,0.6,0.12,"), "vgs_v is nan, not a positive number"),
    (lambda text: text.replace(",0.8,0.6,0.12,", ",inf,0.6,0.12,"), "vgs_v is inf, not a positive number"),
    (lambda text: text.replace("tt,pfet_01v8,0.5,10,0.5,1,", "tt,nokit_pfet,0.5,10,0.5,1,"),
     "line 8: unknown device 'nokit_pfet'"),
    (lambda text: text.replace("ss_cold,nfet_01v8,0.5,10,0.5,4,", ",nfet_01v8,0.5,10,0.5,4,"), "line 11: no corner"),
    (lambda text: text.replace("0.5,4,4e-05,0.8,", "0.5,0.9,4e-05,0.8,"), "line 4: current density 0.9 does not rise"),
    (lambda text: text.replace("0.5,4,4e-05,0.8,", "0.5,1,4e-05,0.8,"), "line 4: current density 1 does not rise"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("tt,pfet_01v8,0.5,10,0.5,4,")),
     "pfet_01v8 L = 0.5 um at tt has a single point"),
    (lambda text: text.replace("\ntt,nfet_01v8,1,", "\n\ntt,nfet_01v8,1,"), "line 6 is empty"),
])
def test_load_refuses_a_garbled_table(tmp_path, edit, message):
    with pytest.raises(TableError, match=message):
        devices.load(write_case(tmp_path, edit(small_text())))


def test_load_takes_the_case_as_written(tmp_path):
    table = devices.load(write_case(tmp_path, small_text()))
    assert table.corners() == ["ss_cold", "tt"]
    assert table.lengths("nfet_01v8", "tt") == [0.5, 1.0]


# sweep deck and its output

def test_deck_holds_one_servo_device_per_length():
    text = device_table.deck("pfet_01v8", TT, vds=0.5, lengths=(0.15, 1.0), densities=(1.0, 5.0), library="models")
    assert ".lib \"models\" tt" in text and ".temp 27" in text and "set num_threads=1" in text
    assert "x0 d0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15" in text
    assert "x1 d1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1" in text
    assert "iref1 d1 0 dc 1u" in text and "alter iref1 dc = 5.000000e-05" in text
    assert "v(d1) - 1.3" in text
    assert text.count("\nop\n") == 2 and text.count("\nnoise v(o1) vin0 lin 2 1000 1e+09 1\n") == 2
    assert "setplot noise1\n" in text and "setplot noise3\n" in text

    nmos = device_table.deck("nfet_01v8", TT, vds=0.5, lengths=(0.5,), densities=(1.0,), library="models")
    assert "iref0 0 d0 dc 1u" in nmos and "x0 d0 g0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5" in nmos
    assert "v(d0) - 0.5" in nmos


def printed(names, skip=None, value="1.5e-05"):
    return "\n".join(f"{name} = {value}" for name in names if name != skip) + "\n"


NAMES = device_table.expected_names(lengths=(0.5,), densities=(1.0, 2.0))


def test_parse_reads_every_figure():
    values = device_table.parse("Circuit: * device_table\n" + printed(NAMES), NAMES)
    assert len(values) == len(NAMES) == 2 * 14
    assert values["p1_l0_gm"] == 1.5e-05


def test_parse_takes_the_recovered_gmin_stepping():
    text = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" \
           "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n" + printed(NAMES)
    assert len(device_table.parse(text, NAMES)) == len(NAMES)


@pytest.mark.parametrize("mangle, message", [
    (lambda text: printed(NAMES, skip="p1_l0_flicker_high"), "1 figures missing, first p1_l0_flicker_high"),
    (lambda text: "", "28 figures missing"),
    (lambda text: text.replace("p0_l0_gm = 1.5e-05", "p0_l0_gm = 1.5e-0.5"), "garbled figure"),
    (lambda text: text.replace("p0_l0_gm = 1.5e-05", "p0_l0_gm = nan"), "garbled figure"),
    (lambda text: text.replace("p0_l0_gm = 1.5e-05", "p0_l0_gm = 1e999"), "p0_l0_gm is inf"),
    (lambda text: text + "p0_l0_gm = 2e-05\n", "printed twice"),
    (lambda text: "Error: no such vector onoise.m.x0.msky130_fd_pr__nfet_01v8.1overf\n" + text, "ngspice reported"),
    (lambda text: "Warning: source stepping failed\n" + text, "ngspice reported"),
    (lambda text: "Warning: Dynamic gmin stepping failed, giving up\n" + text, "ngspice reported"),
    (lambda text: text + "doAnalyses: iteration limit reached\nop simulation(s) aborted\nError: no convergence\n",
     "ngspice reported"),
])
def test_parse_fails_on_missing_or_garbled_output(mangle, message):
    with pytest.raises(SimulationError, match=message):
        device_table.parse(mangle(printed(NAMES)), NAMES)


def point(**changes):
    values = {"drain": 0.5, "gate": 0.75, "id": 5e-5, "gm": 6e-4, "gds": 8e-6, "vth": 0.62, "vdsat": 0.13,
              "cgg": 2.5e-14, "frequency_low": 1e3, "frequency_high": 1e9, "total_low": 2.02e-20,
              "total_high": 2.01e-23, "flicker_low": 2.0e-20, "flicker_high": 2.0e-25}
    values.update(changes)
    return values


def test_figures_against_hand_numbers():
    row = device_table.figures("nfet_01v8", TT, 0.5, 5.0, point())
    kelvin = 300.15
    assert row["vgs_v"] == pytest.approx(0.75) and row["vds_v"] == pytest.approx(0.5)
    assert row["gm_id"] == pytest.approx(12.0)
    assert row["gm_gds"] == pytest.approx(75.0)
    assert row["ft_hz"] == pytest.approx(6e-4 / (2 * math.pi * 2.5e-14))
    assert row["gamma"] == pytest.approx((2.01e-23 - 2.0e-25) / (4 * BOLTZMANN * kelvin * 6e-4))
    assert row["flicker_v2_per_hz_1k"] == pytest.approx(2.0e-20 / 36e-8)
    assert row["flicker_v2_um2_per_hz_1k"] == pytest.approx(2.0e-20 / 36e-8 * 10 * 0.5)
    assert row["gamma"] == pytest.approx(2.0, rel=0.01)


def test_figures_of_a_pmos_are_magnitudes_from_the_supply():
    values = point(drain=1.3, gate=0.55, id=-5e-5, vth=-0.9, vdsat=-0.2)
    row = device_table.figures("pfet_01v8", TT, 0.5, 5.0, values)
    assert row["vgs_v"] == pytest.approx(1.25) and row["vds_v"] == pytest.approx(0.5)
    assert row["vth_v"] == pytest.approx(0.9) and row["vdsat_v"] == pytest.approx(0.2)
    assert row["id_a"] == pytest.approx(5e-5)


def test_figures_use_the_corner_temperature():
    cold = {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40.0}
    warm = device_table.figures("nfet_01v8", TT, 0.5, 5.0, point())
    row = device_table.figures("nfet_01v8", cold, 0.5, 5.0, point())
    assert row["gamma"] / warm["gamma"] == pytest.approx(300.15 / 233.15)


@pytest.mark.parametrize("changes, message", [
    ({"drain": 0.5011}, "the servo left the drain 1.10 mV off"),
    ({"drain": 0.4989}, "the servo left the drain -1.10 mV off"),
    ({"gate": 1.0 + 2.46}, "the servo reached its limit"),
    ({"gate": 1.0 - 2.46}, "the servo reached its limit"),
    ({"id": 5.001e-5}, "drain current"),
    ({"id": 2.5e-5}, "drain current"),
    ({"frequency_high": 1e8}, "noise at 1000 and 1e\\+08 Hz"),
    ({"gds": 0.0}, "gds_s is 0.0"),
    ({"gm": -6e-4}, "gm_s is -0.0006"),
    ({"total_high": 1e-25}, "gamma is"),
])
def test_figures_refuse_a_point_the_servo_did_not_reach(changes, message):
    with pytest.raises(SimulationError, match=message):
        device_table.figures("nfet_01v8", TT, 0.5, 5.0, point(**changes))


@pytest.mark.parametrize("changes", [{"drain": 0.5009}, {"drain": 0.4991}, {"gate": 1.0 + 2.44},
                                     {"id": 5.0004e-5}, {"id": 4.9996e-5}])
def test_figures_take_a_point_just_inside_the_servo_limits(changes):
    assert device_table.figures("nfet_01v8", TT, 0.5, 5.0, point(**changes)) is not None


def test_figures_drop_a_point_out_of_saturation():
    assert device_table.figures("nfet_01v8", TT, 0.5, 5.0, point(vdsat=0.501)) is None
    assert device_table.figures("nfet_01v8", TT, 0.5, 5.0, point(vdsat=0.499)) is not None


DENSITIES = (1.0, 2.0, 5.0, 10.0)


def sweep_values(vdsats):
    values = {}
    for index, vdsat in enumerate(vdsats):
        for key, value in point(id=DENSITIES[index] * 1e-5, vdsat=vdsat).items():
            values[device_table.name(index, 0, key)] = value
    return values


def test_rows_stop_at_the_first_point_out_of_saturation():
    rows = device_table.rows_of("nfet_01v8", TT, sweep_values([0.1, 0.2, 0.6, 0.3]), lengths=(0.5,),
                                densities=DENSITIES)
    assert [row["current_density_ua_per_um"] for row in rows] == [1.0, 2.0]


def test_rows_need_two_points_in_saturation():
    with pytest.raises(SimulationError, match="out of saturation from 2 uA/um"):
        device_table.rows_of("nfet_01v8", TT, sweep_values([0.1, 0.6, 0.2, 0.2]), lengths=(0.5,),
                             densities=DENSITIES)


def test_written_table_reads_back(tmp_path):
    rows = [device_table.figures("nfet_01v8", TT, 0.5, density, point(id=density * 1e-5))
            for density in (5.0, 2.0)]
    path = tmp_path / "table.csv"
    device_table.write(rows, path, "make tables (python3 design/device_table.py)", 0.5)
    assert path.read_text().startswith("# generated by make tables (python3 design/device_table.py); ")
    table = devices.load(path)
    figures = devices.lookup(table, "nfet_01v8", "tt", 0.5, 2.0)
    assert figures["gm_id"] == pytest.approx(6e-4 / 2e-5, rel=1e-5)


def test_corners_come_from_the_locked_limits(tmp_path):
    corners = ngspice.corners()
    assert corners["ss_cold"] == {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40.0}
    assert set(corners) == set(device_table.CORNERS)
    broken = tmp_path / "limits.toml"
    broken.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(SimulationError, match="incomplete"):
        ngspice.corners(broken)


def test_sweep_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on the PATH"):
        device_table.run("nfet_01v8", TT, tmp_path / "run")


def test_sweep_fails_without_the_kit(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT is not set"):
        device_table.deck("nfet_01v8", TT)
    assert device_table.main(["--corners", "tt"]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_command_refuses_an_unknown_corner(capsys):
    assert device_table.main(["--corners", "tt,nokit"]) == 2
    assert "unknown corner nokit" in capsys.readouterr().err


@pytest.mark.parametrize("arguments, message", [
    (["--workers", "0"], "--workers must be at least 1"),
    (["--vds", "0"], "--vds must be positive"),
])
def test_command_refuses_bad_options(arguments, message, capsys):
    assert device_table.main(arguments) == 2
    assert message in capsys.readouterr().err


def test_command_that_ngspice_fails_exits_with_status_2(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr(device_table, "RUNS", tmp_path / "runs")
    assert device_table.main(["--corners", "tt", "--out", str(tmp_path / "table.csv")]) == 2
    assert "ngspice is not on the PATH" in capsys.readouterr().err
    assert not (tmp_path / "table.csv").exists()


# committed table

def committed():
    return devices.load()


def test_committed_table_covers_the_sweep():
    table = committed()
    assert table.path.read_text().startswith("# generated by make tables (python3 design/device_table.py); ")
    assert table.corners() == sorted(device_table.CORNERS)
    for corner in device_table.CORNERS:
        for device in devices.DEVICES:
            assert table.lengths(device, corner) == list(device_table.LENGTHS_UM)
            for length in device_table.LENGTHS_UM:
                curve = table.curves[(corner, device, length)]
                densities = [row["current_density_ua_per_um"] for row in curve]
                assert densities == list(device_table.DENSITIES[:len(densities)])
                assert len(densities) >= 5


def test_committed_rows_agree_with_their_own_definitions():
    for curve in committed().curves.values():
        for row in curve:
            assert row["w_um"] == device_table.WIDTH_UM
            assert row["vds_v"] == pytest.approx(device_table.VDS, abs=1e-3)
            assert row["vdsat_v"] < row["vds_v"]
            assert row["id_a"] == pytest.approx(row["current_density_ua_per_um"] * row["w_um"] * 1e-6, rel=1e-4)
            assert row["gm_id"] == pytest.approx(row["gm_s"] / row["id_a"], rel=1e-5)
            assert row["gm_gds"] == pytest.approx(row["gm_s"] / row["gds_s"], rel=1e-5)
            assert row["ft_hz"] == pytest.approx(row["gm_s"] / (2 * math.pi * row["cgg_f"]), rel=1e-5)
            assert row["flicker_v2_um2_per_hz_1k"] == pytest.approx(
                row["flicker_v2_per_hz_1k"] * row["w_um"] * row["l_um"], rel=1e-5)


# a second simulation of a few entries: plain voltage sources at the table's Vgs and Vds, without the servo

CHECKS = {
    "tt": [("nfet_01v8", 0.5, 5.0), ("nfet_01v8", 1.0, 2.0), ("pfet_01v8", 0.15, 5.0), ("pfet_01v8", 1.0, 2.0)],
    "ss_cold": [("nfet_01v8", 0.5, 5.0), ("pfet_01v8", 0.15, 5.0)],
}
PLAIN_VALUES = ("id", "gm", "gds", "vth", "vdsat", "cgg")


def plain_deck(corner, entries):
    library = ngspice.model_library()
    lines = [f"* plain operating point of device table entries at {corner['name']}",
             f".lib \"{library}\" {corner['process']}",
             f".temp {corner['temp']:g}",
             f"vdd vdd 0 {corner['vdd']:g}"]
    for index, (device, row) in enumerate(entries):
        model = device_table.MODEL[device]
        size = f"w={row['w_um']:g} l={row['l_um']:g}"
        if device == "nfet_01v8":
            lines += [f"vd{index} d{index} 0 dc {row['vds_v']:.6g}",
                      f"vg{index} g{index} 0 dc {row['vgs_v']:.6g} ac {1 if index == 0 else 0}",
                      f"x{index} d{index} g{index} 0 0 {model} {size}"]
        else:
            lines += [f"vd{index} d{index} 0 dc {corner['vdd'] - row['vds_v']:.6g}",
                      f"vg{index} g{index} 0 dc {corner['vdd'] - row['vgs_v']:.6g} ac {1 if index == 0 else 0}",
                      f"x{index} d{index} g{index} vdd vdd {model} {size}"]
        lines.append(f"h{index} o{index} {f'o{index - 1}' if index else '0'} vd{index} 1")
    lines += [".control", "set num_threads=1", "op"]
    for index, (device, _) in enumerate(entries):
        for value in PLAIN_VALUES:
            lines += [f"let t{index}_{value} = @m.x{index}.m{device_table.MODEL[device]}[{value}]",
                      f"print t{index}_{value}"]
    lines += [f"noise v(o{len(entries) - 1}) vg0 lin 2 1e3 1e9 1", "setplot noise1"]
    for index, (device, _) in enumerate(entries):
        generator = f"onoise.m.x{index}.m{device_table.MODEL[device]}"
        lines += [f"let t{index}_thermal = {generator}.id[1]^2", f"let t{index}_flicker = {generator}.1overf[0]^2",
                  f"print t{index}_thermal t{index}_flicker"]
    lines += [".endc", ".end", ""]
    names = [f"t{index}_{value}" for index in range(len(entries)) for value in PLAIN_VALUES + ("thermal", "flicker")]
    return "\n".join(lines), names


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    table = committed()
    corners = ngspice.corners()
    runs = []
    for corner_name, points in CHECKS.items():
        corner = corners[corner_name]
        entries = [(device, devices.lookup(table, device, corner_name, length, density))
                   for device, length, density in points]
        text, names = plain_deck(corner, entries)
        folder = tmp_path_factory.mktemp(corner_name)
        (folder / "deck.sp").write_text(text)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True,
                                   env=dict(os.environ, OMP_NUM_THREADS="1"))
        runs.append((corner, points, entries, names, process))

    found = {}
    for corner, points, entries, names, process in runs:
        output, _ = process.communicate()
        assert process.returncode == 0, output[-2000:]
        values = device_table.parse(output, names)
        for index, ((device, length, density), (_, row)) in enumerate(zip(points, entries)):
            measured = {value: abs(values[f"t{index}_{value}"]) for value in PLAIN_VALUES + ("thermal", "flicker")}
            found[(corner["name"], device, length, density)] = (corner, row, measured)
    return found


def plain_points():
    return [(corner, *point) for corner, points in CHECKS.items() for point in points]


@pytest.mark.parametrize("corner, device, length, density", plain_points())
def test_table_agrees_with_a_plain_operating_point(plain, corner, device, length, density):
    corner_data, row, measured = plain[(corner, device, length, density)]
    gm = measured["gm"]
    kelvin = corner_data["temp"] + 273.15
    # the current that the table's Vgs gives, turned into a gate voltage error through gm
    vgs_error = (row["id_a"] - measured["id"]) / gm
    second = {
        "vgs_v": row["vgs_v"] + vgs_error,
        "gm_id": gm / measured["id"],
        "gm_gds": gm / measured["gds"],
        "vth_v": measured["vth"],
        "vdsat_v": measured["vdsat"],
        "cgg_f": measured["cgg"],
        "ft_hz": gm / (2 * math.pi * measured["cgg"]),
        "gamma": measured["thermal"] / (4 * BOLTZMANN * kelvin * gm),
        "flicker_v2_per_hz_1k": measured["flicker"] / gm ** 2,
    }
    far = {key: (row[key], value) for key, value in second.items() if abs(value / row[key] - 1) > 0.02}
    assert not far, f"table against the plain operating point: {far}"
