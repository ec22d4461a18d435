import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "rules" / "guard_ring.lydrc"

TAP = (65, 44)
LICON = (66, 44)
NSDM = (93, 44)
PSDM = (94, 20)


def edit(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    change(layout, top)
    layout.write(str(target))
    return target


def ring_frame(layout, top):
    ring = db.Region(top.shapes(layout.layer(*TAP))).merged()
    return ring.bbox(), ring.holes().bbox()


def cut_slot(layout, top):
    outer, hole = ring_frame(layout, top)
    middle = (hole.bottom + hole.top) // 2 // 5 * 5
    shapes = top.shapes(layout.layer(*TAP))
    tap = db.Region(shapes) - db.Region(db.Box(outer.left, middle, hole.left, middle + 5))
    shapes.clear()
    shapes.insert(tap)


def strip_side_contacts(layout, top):
    # the corner licons are left in place, since they must not count for the side
    outer, hole = ring_frame(layout, top)
    shapes = top.shapes(layout.layer(*LICON))
    kept = db.Region(shapes).outside(db.Region(db.Box(outer.left, hole.bottom, hole.left, hole.top)))
    assert kept.count() < db.Region(shapes).count()
    shapes.clear()
    shapes.insert(kept)


def strip_corner_contacts(layout, top):
    outer, hole = ring_frame(layout, top)
    corners = db.Region()
    for left, right in ((outer.left, hole.left), (hole.right, outer.right)):
        for bottom, top_edge in ((outer.bottom, hole.bottom), (hole.top, outer.top)):
            corners.insert(db.Box(left, bottom, right, top_edge))
    shapes = top.shapes(layout.layer(*LICON))
    kept = db.Region(shapes).outside(corners)
    assert db.Region(shapes).count() - kept.count() == 4
    shapes.clear()
    shapes.insert(kept)


def implant_ring_p(layout, top):
    nsdm = top.shapes(layout.layer(*NSDM))
    top.shapes(layout.layer(*PSDM)).insert(nsdm)
    nsdm.clear()


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    for tool in ("klayout", "magic"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    folder = tmp_path_factory.mktemp("deck")
    result = subprocess.run([sys.executable, "-m", "kadcell.build", "--out", str(folder), "--netlists",
                             str(folder / "netlists"), "input_pair", "guard_ring_p", "guard_ring_n"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    gds = folder / "gds"
    pair = gds / "input_pair.gds"
    garbage = folder / "garbage.gds"
    garbage.write_bytes(bytes(range(256)) * 8)

    cases = {
        "pair": pair,
        "ring_p": gds / "guard_ring_p.gds",
        "ring_n": gds / "guard_ring_n.gds",
        "slot": edit(pair, folder / "slot.gds", cut_slot),
        "side_bare": edit(pair, folder / "side_bare.gds", strip_side_contacts),
        "corners_bare": edit(pair, folder / "corners_bare.gds", strip_corner_contacts),
        "pfet_in_p_ring": edit(gds / "guard_ring_n.gds", folder / "pfet_in_p_ring.gds", implant_ring_p),
        "missing": folder / "missing.gds",
        "garbage": garbage,
        "no_argument": None,
    }

    # klayout needs about three seconds to start ruby, so every case runs at once
    processes = {}
    for name, path in cases.items():
        command = ["klayout", "-b", "-r", str(DECK)]
        if path is not None:
            command += ["-rd", f"gds={path}"]
        processes[name] = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                                           stderr=subprocess.STDOUT, text=True)
    outcomes = {}
    for name, process in processes.items():
        output, _ = process.communicate(timeout=300)
        outcomes[name] = (process.returncode, output)
    return outcomes


@pytest.mark.parametrize("case, gates", [("pair", 34), ("ring_p", 1), ("ring_n", 1), ("corners_bare", 34)])
def test_clean_rings_pass(runs, case, gates):
    code, output = runs[case]
    assert code == 0, output
    assert f"guard ring: {gates} gate" in output
    assert "inside closed, contacted rings" in output


@pytest.mark.parametrize("case, reason", [
    ("slot", "no closed p+ ring around 34 of 34 NMOS gates"),
    ("side_bare", "no licon on 1 side of p+ rings"),
    ("pfet_in_p_ring", "no closed n+ ring around 1 of 1 PMOS gates"),
    ("missing", "no file at"),
    ("garbage", "cannot read"),
    ("no_argument", "no layout given"),
])
def test_faults_fail(runs, case, reason):
    code, output = runs[case]
    assert code != 0, output
    assert f"guard ring: {reason}" in output
