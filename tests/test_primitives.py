import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kadcell import build, catalog
from kadcell.guard_ring import GuardRing, GuardRingCell
from kadcell.input_pair import InputPair
from kadcell.layout import Layout

ROOT = Path(__file__).resolve().parents[1]


PAIRS = [cell for cell in catalog.CELLS if isinstance(cell, InputPair)]


@pytest.fixture(scope="module")
def pair_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pairs")
    result = subprocess.run([sys.executable, "-m", "kadcell.build", "--out", str(folder), "--netlists",
                             str(folder / "netlists"), "--jobs", "2", *(cell.name for cell in PAIRS)],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "gds"


@pytest.mark.parametrize("cell", PAIRS, ids=lambda c: c.name)
def test_pair_sides_share_a_centroid(pair_gds, cell):
    result = subprocess.run([sys.executable, "-m", "kadcell.pair_centroid", str(pair_gds / f"{cell.name}.gds")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    for port in ("ga", "gb"):
        assert re.search(rf"^[AB]\s+{port}\s+{cell.fingers}\s", output, re.M), output
    assert re.search(rf"^dummy\s+-\s+{2 * cell.dummies}$", output, re.M), output
    assert "pair centroid: pass" in output


def test_abba_order():
    pair = InputPair("p", w=8.0, l=0.15, fingers=8, dummies=1)
    pattern = "".join(net[0] for net in pair.gate_nets()[1:-1])
    assert pattern == "AABBBBAAAABBBBAA"
    assert pair.strip_nets()[:4] == ["vss", "s", "da", "s"]


def test_schematic_width_matches_the_drawing():
    pair = catalog.find("input_pair")
    lines = pair.schematic().devices
    assert "XA da ga s vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=16 mult=16" in lines
    assert "XB db gb s vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=16 mult=16" in lines
    assert pair.layout().ports() == ["ga", "gb", "da", "s", "db", "vss"]


def test_strip_is_widened_for_short_gates():
    assert InputPair("p", w=8.0, l=0.15, fingers=4).pitch() == (150, 300)
    assert InputPair("p", w=8.0, l=0.5, fingers=4).pitch() == (500, 290)


@pytest.mark.parametrize("kwargs, message", [
    (dict(fingers=6), "multiple of 4"),
    (dict(fingers=0), "multiple of 4"),
    (dict(dummies=-1), "negative"),
    (dict(l=0.145), "below the 0.15 um"),
    (dict(w=96.01), "5 nm grid"),
    (dict(w=6.4, fingers=16), "below 0.42 um"),
    (dict(w=5.34, fingers=4), "no room for three met2 buses"),
])
def test_pair_rejects_bad_sizes(kwargs, message):
    with pytest.raises(ValueError, match=message):
        InputPair("bad", **kwargs).layout()


def test_pair_just_inside_the_limits():
    InputPair("ok", w=5.36, l=0.15, fingers=4).layout()
    InputPair("ok", w=5.36, l=0.15, fingers=4, dummies=0).layout()


def test_ring_is_closed_and_contacted_on_four_sides():
    layout = Layout("ring")
    outer = GuardRing("p", "vss", 0.41).draw(layout, (0, 0, 4000, 2000))
    assert outer == (-410, -410, 4410, 2410)
    taps = layout.on("psd")
    assert len(taps) == 4
    contacts = layout.on("psc")
    assert {(c.x0, c.y0) for c in contacts} >= {(-290, -290)}
    assert len(contacts) == 4
    assert layout.ports() == ["vss"]


def test_n_ring_sits_in_a_well():
    layout = GuardRingCell("r", kind="n", net="vdd").layout()
    well = layout.on("nwell")
    assert len(well) == 1
    x0, y0, x1, y1 = layout.bbox(["nsd"])
    assert well[0].x0 <= x0 - 180 and well[0].x1 >= x1 + 180


def test_ring_rejects_bad_input():
    with pytest.raises(ValueError, match="neither"):
        GuardRing("x")
    with pytest.raises(ValueError, match="cannot hold a contact"):
        GuardRing("p", width=0.405)
    with pytest.raises(ValueError, match="too small"):
        GuardRingCell("r", inner_width=2.0, inner_height=2.0).layout()


def test_layout_rejects_off_grid_and_empty_shapes():
    layout = Layout("t")
    with pytest.raises(ValueError, match="grid"):
        layout.paint("m1", 0, 0, 1002, 500)
    with pytest.raises(ValueError, match="empty"):
        layout.paint("m1", 0, 0, 0, 500)
    layout.paint("bogus", 0, 0, 500, 500)
    with pytest.raises(ValueError, match="paint order"):
        layout.tcl()


def test_unknown_cell_is_refused():
    with pytest.raises(KeyError, match="nokit_pair"):
        catalog.find("nokit_pair")
    result = subprocess.run([sys.executable, "-m", "kadcell.build", "--out", "unused", "nokit_pair"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no cell named" in result.stderr


def test_build_needs_the_pdk(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    result = subprocess.run([sys.executable, "-m", "kadcell.build", "--out", str(tmp_path), "--netlists",
                             str(tmp_path / "netlists"), "guard_ring_p"],
                            cwd=ROOT, capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr


def test_build_writes_both_views(tmp_path):
    result = subprocess.run([sys.executable, "-m", "kadcell.build", "--out", str(tmp_path), "--netlists",
                             str(tmp_path / "netlists"), "guard_ring_p"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "gds" / "guard_ring_p.gds").stat().st_size > 0
    spice = (tmp_path / "netlists" / "guard_ring_p.spice").read_text()
    assert ".subckt guard_ring_p d g s vss" in spice
    assert (tmp_path / "tcl" / "guard_ring_p.tcl").read_text().count("port make") == 4


def test_magic_failure_is_reported(tmp_path, monkeypatch):
    cell = catalog.find("guard_ring_p")
    for folder in ("tcl", "mag", "gds", "log"):
        (tmp_path / folder).mkdir()
    (tmp_path / "tcl" / "guard_ring_p.tcl").write_text("paint nolayer\nquit -noprompt\n")
    failure = build.run_magic(cell, tmp_path, build.magicrc())
    assert failure and "Magic failed" in failure


def test_ring_label_stays_on_the_grid_for_an_odd_box():
    layout = Layout("ring")
    GuardRing("p", "vss", 0.41).draw(layout, (0, 0, 4000, 2005))
    label = layout.labels[0].rect
    assert label.y0 % 5 == 0 and label.y1 % 5 == 0
