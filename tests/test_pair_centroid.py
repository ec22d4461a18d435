import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kadcell import catalog, pair_centroid

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "input_pair_aabb.patch"
CELLS = ["input_pair", "input_pair_small", "input_pair_large"]

DIFF = (65, 20)
POLY = (66, 20)
LABEL = (68, 5)


def build(root, out, cells):
    result = subprocess.run([sys.executable, "-m", "kadcell.build", "--out", str(out), "--netlists",
                             str(out / "netlists"), "--jobs", "2", *cells],
                            cwd=root, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return out / "gds"


def check(*args, cwd=ROOT):
    result = subprocess.run([sys.executable, "-m", "kadcell.pair_centroid", *map(str, args)],
                            cwd=cwd, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def side(output, port):
    match = re.search(rf"^[AB]\s+{port}\s+(\d+)\s+(\S+)\s+(\S+)$", output, re.M)
    assert match, output
    return int(match[1]), float(match[2]), float(match[3])


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    assert shutil.which("magic"), "magic is not on PATH"
    return build(ROOT, tmp_path_factory.mktemp("pairs"), CELLS)


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    assert shutil.which("patch"), "patch is not on PATH"
    copy = tmp_path_factory.mktemp("aabb")
    shutil.copytree(ROOT / "kadcell", copy / "kadcell", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    build(copy, copy / "build", ["input_pair"])
    return copy


def edit(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    change(layout, top)
    layout.write(str(target))
    return target


def gates(layout, top):
    diff = db.Region(top.shapes(layout.layer(*DIFF)))
    poly = db.Region(top.shapes(layout.layer(*POLY)))
    return sorted((polygon.bbox() for polygon in (diff & poly).each()), key=lambda box: box.left)


def fingers_of(net):
    return [index for index, name in enumerate(catalog.find("input_pair").gate_nets()) if name == net]


def reshape_poly(layout, top, cut=(), moves=()):
    shapes = top.shapes(layout.layer(*POLY))
    poly = db.Region(shapes)
    for box in cut:
        poly -= db.Region(box)
    for box, dx in moves:
        poly = poly - db.Region(box) + db.Region(box.moved(dx, 0))
    shapes.clear()
    shapes.insert(poly.merged())


def shift(net, dx, extra=0):
    # every finger of the net moves by dx, its first one by dx + extra
    def change(layout, top):
        boxes = gates(layout, top)
        picked = fingers_of(net)
        moves = [(boxes[index], dx + (extra if index == picked[0] else 0)) for index in picked]
        reshape_poly(layout, top, moves=moves)
    return change


def detach(net):
    # side A is contacted above the diffusion and side B below it
    def change(layout, top):
        box = gates(layout, top)[fingers_of(net)[0]]
        low, high = (box.top + 50, box.top + 100) if net == "A" else (box.bottom - 100, box.bottom - 50)
        reshape_poly(layout, top, cut=[db.Box(box.left, low, box.right, high)])
    return change


def shorten_from_below(length):
    def change(layout, top):
        box = gates(layout, top)[fingers_of("A")[0]]
        reshape_poly(layout, top, cut=[db.Box(box.left, box.bottom, box.right, box.bottom + length)])
    return change


def drop_labels(*names):
    def change(layout, top):
        shapes = top.shapes(layout.layer(*LABEL))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text.string in names:
                shapes.erase(shape)
    return change


def label_ga_as_gb(layout, top):
    shapes = top.shapes(layout.layer(*LABEL))
    ga = next(shape.text for shape in shapes.each() if shape.is_text() and shape.text.string == "ga")
    shapes.insert(db.Text("gb", ga.trans))


def clear_poly(layout, top):
    top.shapes(layout.layer(*POLY)).clear()


@pytest.mark.parametrize("cell", CELLS)
def test_built_pairs_pass(gds, cell):
    code, output = check(gds / f"{cell}.gds")
    assert code == 0, output
    pair = catalog.find(cell)
    count_a, x_a, y_a = side(output, "ga")
    count_b, x_b, y_b = side(output, "gb")
    assert count_a == count_b == pair.fingers
    assert (x_a, y_a) == (x_b, y_b)
    assert re.search(rf"^dummy\s+-\s+{2 * pair.dummies}$", output, re.M), output
    assert "0.0000 um apart" in output
    assert "pair centroid: pass" in output


def test_centroid_matches_the_finger_pitch(gds):
    # gate n starts at 0.29 + n * (0.5 + 0.29) um, and the pair holds gates 1 to 32
    # behind one dummy, so both sides centre on gate 16.5 plus half a gate length
    code, output = check(gds / "input_pair.gds")
    assert code == 0, output
    _, x, y = side(output, "ga")
    assert x == pytest.approx(0.29 + 16.5 * (0.5 + 0.29) + 0.25, abs=1e-4)
    assert y == pytest.approx(6.0 / 2, abs=1e-4)


def test_patch_is_marked_as_a_test_bug():
    assert PATCH.read_text().startswith("Deliberate test bug")


def test_aabb_drawing_fails(patched):
    code, output = check("build/gds/input_pair.gds", cwd=patched)
    assert code == 1, output

    # units of two fingers in the order AABB, so every B unit stands two units
    # (four finger pitches of 0.5 + 0.29 um) to the right of an A unit
    apart = 4 * (0.5 + 0.29)
    _, x_a, _ = side(output, "ga")
    _, x_b, _ = side(output, "gb")
    assert x_b - x_a == pytest.approx(apart, abs=2e-4)
    assert f"pair centroid: sides A and B are {apart:.4f} um apart, over the 0.0100 um limit" in output


def test_aabb_patch_leaves_the_description_abba(patched):
    result = subprocess.run([sys.executable, "-c", "from kadcell import catalog; "
                             "print(''.join(n[0] for n in catalog.find('input_pair').gate_nets()[1:-1]))"],
                            cwd=patched, capture_output=True, text=True)
    assert result.stdout.strip() == "AABBBBAA" * 4


@pytest.mark.parametrize("net, extra, code, offset", [
    ("A", 0, 0, "x -0.0100"),
    ("A", 5, 1, "x -0.0103"),
    ("B", 0, 0, "x +0.0100"),
    ("B", 5, 1, "x +0.0103"),
])
def test_limit(gds, tmp_path, net, extra, code, offset):
    # one side moves right by 10 nm, or by 10 nm plus 5 nm over its 16 fingers
    moved = edit(gds / "input_pair.gds", tmp_path / "moved.gds", shift(net, 10, extra))
    found, output = check(moved)
    assert found == code, output
    assert offset in output
    if code:
        assert "sides A and B are 0.0103 um apart, over the 0.0100 um limit" in output


def test_limit_option(gds, tmp_path):
    moved = edit(gds / "input_pair.gds", tmp_path / "moved.gds", shift("A", 10, 5))
    assert check(moved, "--limit", "0.0104")[0] == 0
    assert check(moved, "--limit", "0.0103")[0] == 1


def test_shortened_finger_moves_the_centroid_in_y(gds, tmp_path):
    # one of 16 fingers loses 1 um at its bottom: (15 * 6 * 3 + 5 * 3.5) / 95 = 3.0263 um
    shortened = edit(gds / "input_pair.gds", tmp_path / "short.gds", shorten_from_below(1000))
    code, output = check(shortened)
    assert code == 1, output
    assert "y -0.0263" in output


@pytest.mark.parametrize("net, message", [
    ("A", "unequal finger counts, 15 on ga and 16 on gb"),
    ("B", "unequal finger counts, 16 on ga and 15 on gb"),
])
def test_unequal_counts_fail(gds, tmp_path, net, message):
    cut = edit(gds / "input_pair.gds", tmp_path / "cut.gds", detach(net))
    code, output = check(cut)
    assert code == 1, output
    assert message in output
    assert re.search(r"^dummy\s+-\s+3$", output, re.M), output


def test_finger_on_both_ports_fails(gds, tmp_path):
    shorted = edit(gds / "input_pair.gds", tmp_path / "short.gds", label_ga_as_gb)
    code, output = check(shorted)
    assert code == 1, output
    assert "16 gate fingers reach both ga and gb" in output


@pytest.mark.parametrize("case, message", [
    ("missing", "no GDS file at"),
    ("garbled", "cannot read"),
    ("truncated", "cannot read"),
    ("empty", "cannot read"),
    ("gateless", "has no gate"),
    ("unlabelled", "has no met1 label ga or gb"),
    ("no_gb", "has no met1 label gb"),
    ("two_tops", "2 top cells"),
])
def test_cannot_judge(gds, tmp_path, case, message):
    source = gds / "input_pair.gds"
    path = tmp_path / f"{case}.gds"
    if case == "garbled":
        path.write_bytes(bytes(range(256)) * 8)
    elif case == "truncated":
        path.write_bytes(source.read_bytes()[:3000])
    elif case == "empty":
        path.write_bytes(b"")
    elif case == "gateless":
        edit(source, path, clear_poly)
    elif case == "unlabelled":
        edit(source, path, drop_labels("ga", "gb"))
    elif case == "no_gb":
        edit(source, path, drop_labels("gb"))
    elif case == "two_tops":
        edit(source, path, lambda layout, top: layout.create_cell("spare"))
    code, output = check(path)
    assert code == 2, output
    assert "pair centroid: cannot judge: " in output
    assert message in output


@pytest.mark.parametrize("args", [[], ["--limit", "-0.01", "x.gds"], ["--limit", "wide", "x.gds"]])
def test_bad_arguments(args):
    with pytest.raises(SystemExit) as stop:
        pair_centroid.main(args)
    assert stop.value.code == 2


def test_crash_cannot_judge(gds, monkeypatch, capsys):
    def crash(path):
        raise RuntimeError("extractor stopped")
    monkeypatch.setattr(pair_centroid, "fingers", crash)
    assert pair_centroid.main([str(gds / "input_pair.gds")]) == 2
    assert "cannot judge: RuntimeError: extractor stopped" in capsys.readouterr().err
