import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from kadcell import catalog, sizing
from kadcell.capmap import MapError, read_map
from kadcell.mim_array import MimArray

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ARRAYS = ROOT / "design" / "arrays"
MAPS = ["mim_array", "mim_array_small", "mim_array_large"]


def side_groups(capmap):
    return {token: capmap.units(token) for token in capmap.groups}


@pytest.mark.parametrize("name", MAPS)
def test_twins_mirror_about_the_centre_column(name):
    capmap = read_map(ARRAYS / f"{name}.map")
    height, width = capmap.shape
    for row in capmap.rows:
        assert row[width // 2] == capmap.dummy_token
        for column, token in enumerate(row):
            twin = row[width - 1 - column]
            if token == capmap.dummy_token:
                assert twin == token
            else:
                assert twin == {"p": "n", "n": "p"}[token[0]] + token[1:]
                assert capmap.groups[twin].bottom == "c" + twin


@pytest.mark.parametrize("name", MAPS)
def test_units_of_a_side_are_spread(name):
    capmap = read_map(ARRAYS / f"{name}.map")
    height, width = capmap.shape
    for token, units in side_groups(capmap).items():
        columns = [x for x, _ in units]
        assert len(set(columns)) == len(columns), token
        share = -(-len(units) // height)
        for y in {y for _, y in units}:
            assert sum(1 for _, other in units if other == y) <= share, token
        for index, (x, y) in enumerate(units):
            for other_x, other_y in units[index + 1:]:
                assert max(abs(x - other_x), abs(y - other_y)) >= 2, token


def test_stage_groups_sit_as_far_out_as_the_array():
    capmap = read_map(ARRAYS / "mim_array.map")
    height, width = capmap.shape

    def square(x, y):
        return (2 * x - width + 1) ** 2 + (2 * y - height + 1) ** 2

    places = [(x, y) for y in range(height) for x in range(width) if x != width // 2]
    mean = Fraction(sum(square(x, y) for x, y in places), len(places))
    for token, units in side_groups(capmap).items():
        spread = Fraction(sum(square(x, y) for x, y in units), len(units))
        assert abs(spread - mean) <= mean / 5, token


@pytest.mark.parametrize("name", ["mim_array", "mim_array_large"])
def test_fixed_units_are_two_point_symmetric_pairs_a_side(name):
    # one pair of each side goes to vrefp and the other to vrefn in phase 2, so they are separate nets
    capmap = read_map(ARRAYS / f"{name}.map")
    height, width = capmap.shape
    fixed = {token: group.bottom for token, group in capmap.groups.items() if token[1:] in ("fp", "fn")}
    assert fixed == {"pfp": "cpfp", "nfp": "cnfp", "pfn": "cpfn", "nfn": "cnfn"}
    for token in fixed:
        (x0, y0), (x1, y1) = capmap.units(token)
        assert (x0 + x1, y0 + y1) == (width - 1, height - 1), token


def test_sizing_counts_both_fixed_nets_as_sampling():
    groups = {}
    for line in sizing.ARRAY_CAPS.read_text().splitlines():
        words = line.split(",")
        if words[0] == "group" and words[2] == "sump":
            groups[words[1]] = float(words[4]) * 1e-15
    assert {"cpfp", "cpfn"} <= set(groups) and "cpf" not in groups
    array = sizing.load_array()
    assert array["cf"] == pytest.approx(groups["cpc"], abs=1e-19)
    sampling = sum(groups[f"cp{index}"] for index in range(7)) + groups["cpfp"] + groups["cpfn"]
    assert array["cs"] == pytest.approx(sampling, abs=1e-19)


def test_solver_writes_the_committed_maps(tmp_path):
    result = subprocess.run([sys.executable, str(ARRAYS / "solve.py"), "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    for name in MAPS:
        assert (tmp_path / f"{name}.map").read_text() == (ARRAYS / f"{name}.map").read_text(), name


def test_stage_schematic():
    lines = catalog.find("mim_array").schematic().text("test").splitlines()
    assert lines[1] == (".subckt mim_array sump sumn cp0 cn0 cp1 cn1 cp2 cn2 cp3 cn3 cp4 cn4 cp5 cn5 "
                        "cp6 cn6 cpfp cnfp cpfn cnfn cpc cnc vss")
    assert "Xp0 sump cp0 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=5 mult=5" in lines
    assert "Xnfp sumn cnfp sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=2 mult=2" in lines
    assert "Xpfn sump cpfn sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=2 mult=2" in lines
    assert "Xpc sump cpc sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=10 mult=10" in lines
    # 7 dummies in the centre column and 48 in the ring of 9 x 17 places
    assert "Xdummy vss vss sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=55 mult=55" in lines


@pytest.mark.parametrize("name", MAPS)
def test_layout_draws_every_place_and_labels_every_port(name):
    cell = catalog.find(name)
    layout = cell.layout()
    capmap, rows = cell.places()
    side = round(cell.unit * 1000)
    capms = layout.on("mimcap")
    assert len(capms) == len(rows) * len(rows[0])
    assert all(rect.width == rect.height == side for rect in capms)
    assert sorted(layout.ports()) == sorted(cell.schematic().ports)
    assert {label.layer for label in layout.labels} <= {"m2", "m3", "m4"}


def test_small_array_shape():
    capmap, rows = catalog.find("mim_array_small").places()
    assert (len(rows), len(rows[0])) == (4, 7)
    assert [token for token in rows[0]] == ["."] * 7


@pytest.mark.parametrize("unit, message", [
    (1.995, "outside the kit's 2 um to 30 um"),
    (30.005, "outside the kit's 2 um to 30 um"),
    (7.603, "off the 5 nm grid"),
    (-7.6, "outside the kit's"),
])
def test_unit_size_is_checked(unit, message):
    with pytest.raises(ValueError, match=message):
        MimArray("bad", "design/arrays/mim_array.map", unit=unit)


def test_unit_sizes_just_inside():
    MimArray("ok", "design/arrays/mim_array_small.map", unit=2.0).layout()
    MimArray("ok", "design/arrays/mim_array_small.map", unit=30.0).layout()


def test_no_rings_is_refused():
    with pytest.raises(ValueError, match="at least one ring"):
        MimArray("bad", "design/arrays/mim_array.map", rings=0)


@pytest.mark.parametrize("case, message", [
    ("mim_unknown_token.map", "unknown token 'pb'"),
    ("mim_ragged.map", "row of 2 units"),
    ("mim_no_top.map", "group na has no top-plate net"),
    ("nokit_missing.map", "no such map file"),
])
def test_garbled_map_is_refused(case, message):
    cell = MimArray("bad", str(CASES / case))
    with pytest.raises(MapError, match=message):
        cell.layout()
    with pytest.raises(MapError, match=message):
        cell.schematic()


def test_walled_in_dummy_is_refused():
    with pytest.raises(ValueError, match="row 2, column 2 .* walled in"):
        MimArray("bad", str(CASES / "mim_walled_dummy.map")).layout()


def test_third_top_net_is_refused():
    with pytest.raises(ValueError, match="3 top-plate nets"):
        MimArray("bad", str(CASES / "mim_three_tops.map")).layout()


def test_two_rings():
    cell = MimArray("two", "design/arrays/mim_array_small.map", rings=2)
    capmap, rows = cell.places()
    assert (len(rows), len(rows[0])) == (6, 9)
    assert "Xdummy vss vss sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=46 mult=46" in cell.schematic().devices
