import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from kadcell.array_centroid import CheckError, Unit, judge, read_units
from kadcell.capmap import read_map

ROOT = Path(__file__).resolve().parents[1]
ARRAYS = ROOT / "design" / "arrays"
CASES = ROOT / "tests" / "cases"
FAULT = ROOT / "tests" / "faults" / "mim_units_swapped.patch"
CELLS = ["mim_array", "mim_array_small", "mim_array_large"]
STAGE_MAP = ARRAYS / "mim_array.map"

# stage pitches: the 7.6 um unit plus the 1.48 um gap in a row, and plus the 6.62 um channel in a column
PITCH_X = 7600 + 1480
PITCH_Y = 7600 + 6620


def check(gds, capmap, *extra, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "kadcell.array_centroid", str(gds), "--map", str(capmap), *extra],
                          cwd=cwd, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("arrays")
    result = subprocess.run([sys.executable, "-m", "kadcell.build", "--jobs", "2", "--out", str(out),
                             "--netlists", str(out / "netlists"), *CELLS],
                            cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    return out / "gds"


def stage(built):
    return built / "mim_array.gds"


def units_of(gds, net):
    units, _, _ = read_units(gds)
    return sorted((unit.x, unit.y) for unit in units if unit.net == net)


def edit(source, target, moves=(), deletions=(), labels=()):
    """Copy a GDS, moving or deleting capm shapes found by their doubled centres, and adding met3 labels."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    shapes = top.shapes(layout.layer(89, 44))
    moves = dict(moves)
    wanted = set(moves) | set(deletions)
    found = set()
    for shape in list(shapes.each()):
        box = shape.bbox()
        centre = (box.left + box.right, box.bottom + box.top)
        if centre in moves:
            shape.transform(db.Trans(db.Vector(*moves[centre])))
        elif centre in deletions:
            shapes.erase(shape)
        else:
            continue
        found.add(centre)
    assert found == wanted
    for text, (x, y) in labels:
        top.shapes(layout.layer(70, 5)).insert(db.Text(text, db.Trans(x // 2, y // 2)))
    layout.write(str(target))
    return target


def table_row(stdout, token):
    for line in stdout.splitlines():
        words = line.split()
        if words and words[0] == token:
            return words
    raise AssertionError(f"no row for {token} in\n{stdout}")


@pytest.mark.parametrize("cell", CELLS)
def test_committed_arrays_pass(built, cell):
    result = check(built / f"{cell}.gds", ARRAYS / f"{cell}.map")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "array_centroid: PASS" in result.stdout


def test_stage_report(built):
    result = check(stage(built), STAGE_MAP)
    assert "20 groups, 9 rows x 17 columns of capm with 1 ring, pitch 9.080 um x 14.220 um" in result.stdout
    assert "pfp     cpfp     sump         2     2   0.000   0.000" in result.stdout
    assert "nc      cnc      sumn        10    10   0.000   0.000" in result.stdout
    # 7 dummies in the centre column and 48 in the ring
    assert "dummy   vss                  55    55" in result.stdout
    assert "worst group p0: 0.000 pitch, limit 0.010" in result.stdout


@pytest.mark.parametrize("move, code", [
    ((454, 0), 0),
    ((455, 0), 1),
    ((0, 711), 0),
    ((0, 712), 1),
])
def test_limit_edges(built, tmp_path, move, code):
    # one of five units moved by 0.05 pitch puts the group's centroid 0.01 pitch off, exactly the limit
    assert Fraction(454, 5 * PITCH_X) == Fraction(711, 5 * PITCH_Y) == Fraction(1, 100)
    unit = units_of(stage(built), "cp0")[0]
    gds = edit(stage(built), tmp_path / "moved.gds", moves={unit: move})
    result = check(gds, STAGE_MAP)
    assert result.returncode == code, result.stdout + result.stderr
    words = table_row(result.stdout, "p0")
    assert (float(words[5]), float(words[6])) == (round(move[0] / (5 * PITCH_X), 3), round(move[1] / (5 * PITCH_Y), 3))
    if code:
        assert "FAIL group p0 centroid is 0.010 pitch off" in result.stderr


@pytest.mark.parametrize("first, second, worst", [(1000, 500, "p0"), (500, 1000, "p1")])
def test_worst_group_in_either_order(built, tmp_path, first, second, worst):
    moves = {units_of(stage(built), "cp0")[0]: (first, 0), units_of(stage(built), "cp1")[0]: (second, 0)}
    result = check(edit(stage(built), tmp_path / "moved.gds", moves=moves), STAGE_MAP)
    assert result.returncode == 1
    assert float(table_row(result.stdout, "p0")[5]) == round(first / (5 * PITCH_X), 3)
    assert float(table_row(result.stdout, "p1")[5]) == round(second / (5 * PITCH_X), 3)
    error = max(first, second) / (5 * PITCH_X)
    assert f"worst group {worst}: {error:.3f} pitch" in result.stdout
    assert f"FAIL group {worst} centroid is {error:.3f} pitch" in result.stderr


@pytest.mark.parametrize("place, message", [
    ("corner", "dummy place of the ring at row 0, column 0 holds no capm"),
    ("centre", "dummy place of the map at row 4, column 8 holds no capm"),
])
def test_missing_dummy_fails(built, tmp_path, place, message):
    # LVS drops the shorted dummies, so it cannot see one that is missing
    units = units_of(stage(built), "vss")
    xs, ys = sorted({x for x, _ in units}), sorted({y for _, y in units})
    target = (xs[0], ys[0]) if place == "corner" else (xs[len(xs) // 2], ys[len(ys) // 2])
    result = check(edit(stage(built), tmp_path / "hole.gds", deletions={target}), STAGE_MAP)
    assert result.returncode == 1
    assert message in result.stderr
    assert "54 capm on vss, the map with its rings has 55 dummies" in result.stderr


def test_missing_active_unit_fails(built, tmp_path):
    unit = units_of(stage(built), "cp3")[2]
    result = check(edit(stage(built), tmp_path / "hole.gds", deletions={unit}), STAGE_MAP)
    assert result.returncode == 1
    assert "group p3 has 4 capm on cp3, the map has 5" in result.stderr


def test_more_rings_than_drawn_fails(built):
    result = check(stage(built), STAGE_MAP, "--rings", "2")
    assert result.returncode == 1
    assert "the drawn array has 9 rows x 17 columns of capm, the map with 2 rings gives 11 x 19" in result.stderr


def test_unlabelled_bottom_plate_cannot_be_judged(built, tmp_path):
    layout = db.Layout()
    layout.read(str(stage(built)))
    texts = layout.top_cell().shapes(layout.layer(69, 5))
    label = [shape for shape in texts.each() if shape.is_text() and shape.text_string == "cp0"]
    assert len(label) == 1
    texts.erase(label[0])
    gds = tmp_path / "unlabelled.gds"
    layout.write(str(gds))
    result = check(gds, STAGE_MAP)
    assert result.returncode == 2
    assert "is on no labelled net" in result.stderr


def test_joined_labels_cannot_be_judged(built, tmp_path):
    unit = units_of(stage(built), "cp0")[0]
    result = check(edit(stage(built), tmp_path / "short.gds", labels=[("cp1", unit)]), STAGE_MAP)
    assert result.returncode == 2
    assert "joins the labels cp0, cp1" in result.stderr


@pytest.mark.parametrize("gds, capmap, message", [
    ("nokit_missing.gds", STAGE_MAP, "no GDS file at"),
    ("garbled.gds", STAGE_MAP, "as GDS"),
    ("mim_array.gds", CASES / "nokit_missing.map", "no such map file"),
    ("mim_array.gds", CASES / "mim_ragged.map", "row of 2 units"),
    ("mim_array.gds", ARRAYS / "mim_array_small.map", "which the map"),
])
def test_missing_or_garbled_inputs(built, tmp_path, gds, capmap, message):
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58not a gds at all")
    path = built / gds if gds == "mim_array.gds" else tmp_path / gds
    result = check(path, capmap)
    assert result.returncode == 2
    assert message in result.stderr
    assert "PASS" not in result.stdout


def test_empty_gds_cannot_be_judged(tmp_path):
    layout = db.Layout()
    layout.create_cell("nokit")
    layout.write(str(tmp_path / "empty.gds"))
    result = check(tmp_path / "empty.gds", STAGE_MAP)
    assert result.returncode == 2
    assert "no capm shapes" in result.stderr


@pytest.mark.parametrize("extra, message", [
    (["--limit", "-0.1"], "must be zero or more"),
    (["--rings", "0"], "at least one"),
])
def test_bad_options_are_refused(built, extra, message):
    result = check(stage(built), STAGE_MAP, *extra)
    assert result.returncode == 2
    assert message in result.stderr


def drawn(capmap, rings=1, pitch=(100, 200)):
    """Units of a map laid out on an even grid, in doubled coordinates, rows from the bottom."""
    height, width = len(capmap.rows) + 2 * rings, len(capmap.rows[0]) + 2 * rings
    units = {}
    for row in range(height):
        for column in range(width):
            inner = rings <= row < height - rings and rings <= column < width - rings
            token = capmap.rows[height - 1 - row - rings][column - rings] if inner else capmap.dummy_token
            net = capmap.dummy_net if token == capmap.dummy_token else capmap.groups[token].bottom
            units[(row, column)] = Unit(2 * column * pitch[0], 2 * row * pitch[1], net)
    return units


def test_ring_place_on_a_group_net_fails():
    capmap = read_map(ARRAYS / "mim_array_small.map")
    units = drawn(capmap)
    assert judge(list(units.values()), 100, capmap).failures == []

    # a cpa unit and the ring dummy at row 3, column 6 trade nets
    active = next(place for place, unit in units.items() if unit.net == "cpa")
    units[active], units[(3, 6)] = (Unit(units[active].x, units[active].y, "vss"),
                                   Unit(units[(3, 6)].x, units[(3, 6)].y, "cpa"))
    failures = judge(list(units.values()), 100, capmap).failures
    assert "dummy place of the ring at row 3, column 6 holds a capm on cpa" in failures
    assert failures[0].startswith("group pa centroid is")


def test_off_grid_unit_cannot_be_judged():
    capmap = read_map(ARRAYS / "mim_array_small.map")
    units = list(drawn(capmap).values())
    units[9] = Unit(units[9].x + 55, units[9].y, units[9].net)
    with pytest.raises(CheckError, match="stands off the grid"):
        judge(units, 150, capmap)


def test_swapped_units_fault_is_caught(tmp_path):
    copy = tmp_path / "project"
    for folder in ("kadcell", "design"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=copy, check=True, timeout=60)
    build = subprocess.run([sys.executable, "-m", "kadcell.build", "--jobs", "1", "--out", "build",
                            "--netlists", "build/netlists", "mim_array"],
                           cwd=copy, capture_output=True, text=True, timeout=900)
    assert build.returncode == 0, build.stdout + build.stderr

    # layout only: the schematic stays that of the committed netlist
    assert (copy / "build" / "netlists" / "mim_array.spice").read_text() == \
        (ROOT / "netlists" / "mim_array.spice").read_text()

    result = check(copy / "build" / "gds" / "mim_array.gds", copy / "design" / "arrays" / "mim_array.map",
                   cwd=copy)
    assert result.returncode == 1, result.stdout + result.stderr

    # the map's top row has p2 in column 0 and p1 in column 2, and the groups are centred in the map;
    # trading the two moves p1 by -2/5 and p2 by +2/5 pitch along the row
    capmap = read_map(STAGE_MAP)
    top = capmap.rows[0]
    step = top.index("p1") - top.index("p2")
    assert (top.index("p2"), top.index("p1")) == (0, 2)
    expected = {"p1": Fraction(-step, len(capmap.units("p1"))), "p2": Fraction(step, len(capmap.units("p2")))}
    assert expected == {"p1": Fraction(-2, 5), "p2": Fraction(2, 5)}
    for token, dx in expected.items():
        words = table_row(result.stdout, token)
        assert (Fraction(words[5]), Fraction(words[6])) == (dx, 0), token
    assert "FAIL group p1 centroid is 0.400 pitch off the array centre (dx -0.400, dy 0.000)" in result.stderr
