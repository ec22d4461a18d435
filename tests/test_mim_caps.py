import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kadcell import catalog, mim_caps, ngspice
from kadcell.mim_caps import deck, hand_unit, parse
from kadcell.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CELL = "mim_array"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
TABLE = ROOT / "design" / "mim_array_caps.csv"


def output(values):
    return "\n".join(f"cap {drive} {port} = {value}" for (drive, port), value in values.items())


def matrix():
    return {("a", "a"): -3e-12, ("a", "b"): 1e-12, ("b", "a"): 1e-12, ("b", "b"): -1e-12}


def test_parse_reads_the_matrix():
    found = parse(output(matrix()), ["a", "b"])
    assert found == {("a", "a"): 3e-12, ("a", "b"): 1e-12, ("b", "a"): 1e-12, ("b", "b"): 1e-12}


@pytest.mark.parametrize("change, message", [
    (lambda values: values.pop(("b", "a")), "1 figures missing, first cap b a"),
    (lambda values: values.update({("a", "b"): 1.01e-12}), "reads 1.01e-12 F one way"),
    (lambda values: values.update({("a", "b"): "nan?"}), "garbled figure: 'cap a b = nan\\?'"),
    (lambda values: values.update({("a", "b"): "1e999"}), "cap a b is inf"),
    (lambda values: values.update({("a", "c"): 1e-12}), "unknown port"),
])
def test_parse_refuses_bad_output(change, message):
    values = matrix()
    change(values)
    with pytest.raises(SimulationError, match=message):
        parse(output(values), ["a", "b"])


def test_parse_refuses_a_repeated_line():
    with pytest.raises(SimulationError, match="cap a b printed twice"):
        parse(output(matrix()) + "\ncap a b = 1e-12", ["a", "b"])


def test_parse_refuses_empty_output():
    with pytest.raises(SimulationError, match="4 figures missing"):
        parse("", ["a", "b"])


def test_parse_refuses_an_ngspice_error():
    with pytest.raises(SimulationError, match="ngspice reported: Error: no such vector"):
        parse("Error: no such vector va#branch\n" + output(matrix()), ["a", "b"])


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="run signoff extract signoff/frontend.toml mim_array"):
        mim_caps.measure(CELL, tmp_path / "nokit.spice", tmp_path)
    result = subprocess.run([sys.executable, "-m", "kadcell.mim_caps", CELL, "--netlist",
                             str(tmp_path / "nokit.spice")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "no netlist at" in result.stderr


def test_wrong_cell_is_refused(tmp_path, capsys):
    with pytest.raises(SimulationError, match="not a MiM array"):
        mim_caps.measure("input_pair", tmp_path / "nokit.spice", tmp_path)
    assert mim_caps.main(["input_pair"]) == 2
    assert "not a MiM array" in capsys.readouterr().err
    assert mim_caps.main(["nokit_array"]) == 2
    assert "nokit_array" in capsys.readouterr().err


def test_netlist_with_other_ports_is_refused(tmp_path):
    netlist = tmp_path / "nokit.spice"
    netlist.write_text(f".subckt {CELL} sump sumn vss\n.ends\n")
    with pytest.raises(SimulationError, match="the extracted mim_array has ports sump sumn vss"):
        mim_caps.measure(CELL, netlist, tmp_path)


def test_ngspice_error_is_reported(tmp_path):
    text = deck(CELL, ["sump", "vss"], (tmp_path / "nokit.spice").as_posix(), ngspice.model_library())
    with pytest.raises(SimulationError, match="ngspice (reported|exited)"):
        ngspice.run(text, tmp_path, "mim_cap")


def test_ngspice_error_exits_with_status_2(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "nokit.spice"
    capmap = catalog.find(CELL).capmap()
    ports = capmap.top_nets() + capmap.bottom_nets() + [capmap.dummy_net]
    netlist.write_text(f".subckt {CELL} {' '.join(ports)}\nXbroken sump {ports[-1]} nokit_cap\n.ends\n")
    monkeypatch.setattr(mim_caps, "ROOT", tmp_path)
    assert mim_caps.main([CELL, "--netlist", str(netlist)]) == 2
    assert re.search("ngspice (reported|exited)", capsys.readouterr().err)
    assert (tmp_path / "build" / "mim_cap" / CELL / "mim_cap.log").is_file()


def test_committed_deck_is_current(tmp_path):
    written = tmp_path / "mim_cap.sp"
    result = subprocess.run([sys.executable, "-m", "kadcell.mim_caps", CELL, "--deck", str(written)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert written.read_text() == (ROOT / "benches" / "mim_cap.sp").read_text()


def test_hand_unit():
    assert hand_unit(7.6, 7.6) == pytest.approx(120.125e-15)


def netlist_caps(path):
    """Capacitance between two nets summed from the extracted netlist, with the MiM units at tt."""
    total = {}

    def add(one, other, farad):
        key = tuple(sorted((one, other)))
        total[key] = total.get(key, 0.0) + farad

    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("C") and len(words) == 4:
            add(words[1], words[2], float(words[3]))
        elif words[0].startswith("X") and "sky130_fd_pr__cap_mim_m3_1" in words:
            sizes = dict(word.split("=") for word in words if "=" in word)
            add(words[1], words[2], hand_unit(float(sizes["w"]), float(sizes["l"])))
    return total


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    for tool in ("magic", "signoff", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    build = subprocess.run([sys.executable, "-m", "kadcell.build", CELL], cwd=ROOT,
                           capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stdout + build.stderr
    extract = subprocess.run(["signoff", "extract", "signoff/frontend.toml", CELL], cwd=ROOT,
                             capture_output=True, text=True, timeout=600)
    assert extract.returncode == 0, extract.stdout + extract.stderr
    array, capmap, rows = mim_caps.measure(CELL, folder=tmp_path_factory.mktemp("mim_cap"))
    return array, capmap, rows


def test_unit_matches_the_model(measured):
    # Magic adds the met4 over each bottom plate as wiring, about 4 % of a unit
    array, capmap, rows = measured
    hand = hand_unit(array.unit, array.unit)
    groups = [row for row in rows if row[0] == "group"]
    assert len(groups) == 20
    for _, bottom, top, units, farad in groups:
        assert 1.0 * hand < farad / units < 1.1 * hand, bottom


def test_deck_agrees_with_the_netlist(measured):
    array, capmap, rows = measured
    summed = netlist_caps(NETLIST)
    for quantity, net, to, _, farad in rows:
        if quantity == "ground":
            expected = sum(value for (one, other), value in summed.items()
                           if net in (one, other) and ({one, other} - {net}) <= {"untied_substrate", "vss", "0"})
        else:
            expected = summed[tuple(sorted((net, to)))]
        assert farad == pytest.approx(expected, rel=0.002, abs=0.02e-15), (quantity, net, to)


def test_committed_table_is_current(measured):
    array, capmap, rows = measured
    lines = TABLE.read_text().splitlines()
    assert re.match(r"# written by python3 -m kadcell.mim_caps mim_array --csv design/mim_array_caps.csv", lines[0])
    assert lines[1] == "quantity,net,to,units,femtofarad"
    recorded = {}
    for line in lines[2:]:
        quantity, net, to, _, femtofarad = line.split(",")
        recorded[(quantity, net, to)] = float(femtofarad)
    assert len(recorded) == len(rows)
    for quantity, net, to, _, farad in rows:
        assert recorded[(quantity, net, to)] == pytest.approx(farad * 1e15, rel=0.002, abs=0.02)
