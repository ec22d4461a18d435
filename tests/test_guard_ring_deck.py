import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from kadcell.gds import LAYERS

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "rules" / "guard_ring.lydrc"

TAP, LICON, LI, MCON, MET1 = (LAYERS[name] for name in ("tap", "licon", "li", "mcon", "met1"))
NSDM = (93, 44)
PSDM = (94, 20)

LICON_PER_UM = Fraction(24, 10)
MCON_PER_UM = Fraction(22, 10)
CLEAN = {"input_pair": 34, "input_pair_small": 10, "input_pair_large": 68, "guard_ring_p": 1, "guard_ring_n": 1}


def needed(rate, length_nm):
    return math.ceil(rate * Fraction(length_nm, 1000))


def edit(source, target, *changes):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    for change in changes:
        change(layout, top)
    layout.write(str(target))
    return target


def region(layout, top, layer):
    return db.Region(top.shapes(layout.layer(*layer)))


def replace(layout, top, layer, polygons):
    shapes = top.shapes(layout.layer(*layer))
    texts = [shape.text for shape in shapes.each() if shape.is_text()]
    shapes.clear()
    shapes.insert(polygons)
    for text in texts:
        shapes.insert(text)


def ring_frame(layout, top):
    ring = region(layout, top, TAP).merged()
    return ring.bbox(), ring.holes().bbox()


def side_box(layout, top, side):
    outer, hole = ring_frame(layout, top)
    return {
        "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
        "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
        "bottom": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
        "top": db.Box(hole.left, hole.top, hole.right, outer.top),
    }[side]


def side_length(path, side):
    layout = db.Layout()
    layout.read(str(path))
    box = side_box(layout, layout.top_cell(), side)
    return box.height() if side in ("left", "right") else box.width()


def along(box, start, length):
    if box.height() > box.width():
        return db.Box(box.left, start, box.right, start + length)
    return db.Box(start, box.bottom, start + length, box.top)


def clear_spot(layout, top, side, length):
    # a cut placed between contacts leaves every contact count as it was
    box = side_box(layout, top, side)
    contacts = region(layout, top, LICON) + region(layout, top, MCON)
    first, last = (box.bottom, box.top) if box.height() > box.width() else (box.left, box.right)
    middle = (first + last) // 2 // 5 * 5
    for offset in range(0, last - first, 5):
        for start in (middle + offset, middle - offset):
            if contacts.interacting(db.Region(along(box, start, length))).is_empty():
                return start
    raise AssertionError(f"no clear {length} nm spot on the {side} side")


def keep_contacts(layer, side, count):
    def change(layout, top):
        box = db.Region(side_box(layout, top, side))
        contacts = region(layout, top, layer)
        on_side = sorted(contacts.inside(box).each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        assert len(on_side) >= count
        kept = contacts.not_inside(box) + db.Region(on_side[:count])
        replace(layout, top, layer, kept)
    return change


def drop_run(layer, side, count):
    def change(layout, top):
        box = db.Region(side_box(layout, top, side))
        contacts = region(layout, top, layer)
        on_side = sorted(contacts.inside(box).each(), key=lambda polygon: polygon.bbox().left)
        middle = len(on_side) // 2 - count // 2
        kept = contacts.not_inside(box) + db.Region(on_side[:middle] + on_side[middle + count:])
        replace(layout, top, layer, kept)
    return change


def cut(layer, side, length):
    def change(layout, top):
        box = side_box(layout, top, side)
        start = clear_spot(layout, top, side, length)
        replace(layout, top, layer, region(layout, top, layer) - db.Region(along(box, start, length)))
    return change


def notch(layer, short_of_centre):
    # into the left side from its outer edge, stopping short of the centre line
    def change(layout, top):
        outer, hole = ring_frame(layout, top)
        start = clear_spot(layout, top, "left", 5)
        centre = (outer.left + hole.left) // 2
        piece = db.Box(outer.left, start, centre - short_of_centre, start + 5)
        replace(layout, top, layer, region(layout, top, layer) - db.Region(piece))
    return change


def cut_slot(layout, top):
    outer, hole = ring_frame(layout, top)
    middle = (hole.bottom + hole.top) // 2 // 5 * 5
    tap = region(layout, top, TAP) - db.Region(db.Box(outer.left, middle, hole.left, middle + 5))
    replace(layout, top, TAP, tap)


def strip_side_contacts(layout, top):
    # the corner licons are left in place, since they must not count for the side
    outer, hole = ring_frame(layout, top)
    licon = region(layout, top, LICON)
    kept = licon.outside(db.Region(db.Box(outer.left, hole.bottom, hole.left, hole.top)))
    assert kept.count() < licon.count()
    replace(layout, top, LICON, kept)


def strip_corner_contacts(layout, top):
    outer, hole = ring_frame(layout, top)
    corners = db.Region()
    for left, right in ((outer.left, hole.left), (hole.right, outer.right)):
        for bottom, top_edge in ((outer.bottom, hole.bottom), (hole.top, outer.top)):
            corners.insert(db.Box(left, bottom, right, top_edge))
    licon = region(layout, top, LICON)
    kept = licon.outside(corners)
    assert licon.count() - kept.count() == 4
    replace(layout, top, LICON, kept)


def implant_ring_p(layout, top):
    nsdm = top.shapes(layout.layer(*NSDM))
    top.shapes(layout.layer(*PSDM)).insert(nsdm)
    nsdm.clear()


def stripped_ring(layout, top):
    # every mcon of the ring gone, met1 kept on the left side only, one licon a side
    ring = region(layout, top, TAP).merged()
    replace(layout, top, MCON, region(layout, top, MCON).not_inside(ring))
    left = db.Region(side_box(layout, top, "left"))
    replace(layout, top, MET1, region(layout, top, MET1) - (ring - left))
    licon = region(layout, top, LICON)
    kept = licon.not_inside(ring)
    for side in ("left", "top", "right", "bottom"):
        on_side = list(licon.inside(db.Region(side_box(layout, top, side))).each())
        on_side.sort(key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        kept.insert(on_side[len(on_side) // 2])
    assert licon.inside(ring).count() == 214 and kept.inside(ring).count() == 4
    replace(layout, top, LICON, kept)


def run_deck(path, report=None):
    command = ["klayout", "-b", "-r", str(DECK)]
    if path is not None:
        command += ["-rd", f"gds={path}"]
    if report is not None:
        command += ["-rd", f"report={report}"]
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            timeout=300)
    return result.returncode, result.stdout


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    for tool in ("klayout", "magic"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    folder = tmp_path_factory.mktemp("deck")
    result = subprocess.run([sys.executable, "-m", "kadcell.build", "--out", str(folder), "--netlists",
                             str(folder / "netlists"), "--jobs", "2", *CLEAN],
                            cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture(scope="module")
def runs(built):
    folder = built
    gds = folder / "gds"
    pair = gds / "input_pair.gds"
    ring_n = gds / "guard_ring_n.gds"
    garbage = folder / "garbage.gds"
    garbage.write_bytes(bytes(range(256)) * 8)
    left = side_length(pair, "left")
    bottom = side_length(pair, "bottom")
    ring_left = side_length(ring_n, "left")

    def copy(name, source, *changes):
        return edit(source, folder / f"{name}.gds", *changes)

    cases = {name: gds / f"{name}.gds" for name in CLEAN}
    cases.update({
        "slot": copy("slot", pair, cut_slot),
        "side_bare": copy("side_bare", pair, strip_side_contacts),
        "corners_bare": copy("corners_bare", pair, strip_corner_contacts),
        "pfet_in_p_ring": copy("pfet_in_p_ring", ring_n, implant_ring_p),
        "stripped": copy("stripped", pair, stripped_ring),
        "licon_below": copy("licon_below", pair, keep_contacts(LICON, "left", needed(LICON_PER_UM, left) - 1)),
        "licon_at": copy("licon_at", pair, keep_contacts(LICON, "left", needed(LICON_PER_UM, left))),
        "mcon_below": copy("mcon_below", pair, keep_contacts(MCON, "left", needed(MCON_PER_UM, left) - 1)),
        "mcon_at": copy("mcon_at", pair, keep_contacts(MCON, "left", needed(MCON_PER_UM, left))),
        "n_licon_below": copy("n_licon_below", ring_n,
                              keep_contacts(LICON, "left", needed(LICON_PER_UM, ring_left) - 1)),
        "n_licon_at": copy("n_licon_at", ring_n, keep_contacts(LICON, "left", needed(LICON_PER_UM, ring_left))),
        "met1_gap": copy("met1_gap", pair, cut(MET1, "left", 5)),
        "met1_notch_to_centre": copy("met1_notch_to_centre", pair, notch(MET1, 0)),
        "met1_notch_short": copy("met1_notch_short", pair, notch(MET1, 5)),
        "li_gap": copy("li_gap", pair, cut(LI, "left", 5)),
        "li_notch_short": copy("li_notch_short", pair, notch(LI, 5)),
        # each rule's worst side swaps between the two, and one of the two picks has more contacts but fewer per um
        "uneven_a": copy("uneven_a", pair, keep_contacts(LICON, "left", 10), keep_contacts(LICON, "bottom", 30),
                         keep_contacts(MCON, "right", 5), keep_contacts(MCON, "top", 30),
                         cut(MET1, "left", 5), cut(MET1, "right", 10), cut(LI, "top", 10), cut(LI, "bottom", 5)),
        "uneven_b": copy("uneven_b", pair, keep_contacts(LICON, "left", 5), keep_contacts(LICON, "bottom", 30),
                         keep_contacts(MCON, "right", 10), keep_contacts(MCON, "top", 30),
                         cut(MET1, "left", 10), cut(MET1, "right", 5), cut(LI, "top", 5), cut(LI, "bottom", 10)),
        "licon_run": copy("licon_run", pair, drop_run(LICON, "bottom", 82 - needed(LICON_PER_UM, bottom))),
        "missing": folder / "missing.gds",
        "garbage": garbage,
        "no_argument": None,
    })

    # klayout needs about three seconds to start ruby, so the cases share two workers
    reports = {"uneven_a": folder / "uneven_a.lyrdb"}
    with ThreadPoolExecutor(max_workers=2) as pool:
        outcomes = dict(zip(cases, pool.map(run_deck, cases.values(), [reports.get(name) for name in cases])))
    outcomes["lengths"] = {"left": left, "bottom": bottom, "ring_left": ring_left}
    outcomes["reports"] = reports
    return outcomes


def side_counts(output):
    counts = {}
    for match in re.finditer(r"(left|top|right|bottom) ([\d.]+) um (\d+) licon (\d+) mcon", output):
        side, length, licon, mcon = match.groups()
        counts[side] = (float(length), int(licon), int(mcon))
    return counts


@pytest.mark.parametrize("case", [*CLEAN, "corners_bare", "licon_at", "mcon_at", "n_licon_at", "met1_notch_short",
                                  "li_notch_short"])
def test_clean_and_limit_rings_pass(runs, case):
    code, output = runs[case]
    gates = CLEAN.get(case, 1 if case.startswith("n_") else 34)
    assert code == 0, output
    assert f"guard ring: {gates} gate" in output
    assert "inside closed, contacted rings" in output


@pytest.mark.parametrize("case, reason", [
    ("slot", "no closed p+ ring around 34 of 34 NMOS gates"),
    ("side_bare", "no licon on 1 side of p+ rings"),
    ("pfet_in_p_ring", "no closed n+ ring around 1 of 1 PMOS gates"),
    ("licon_below", "too few licon on 1 side of p+ rings (at least 2.4 per um), worst 18 of 19 on a left side "
                    "of 7.800 um"),
    ("mcon_below", "too few mcon on 1 side of p+ rings (at least 2.2 per um), worst 17 of 18 on a left side "
                   "of 7.800 um"),
    ("n_licon_below", "too few licon on 1 side of n+ rings (at least 2.4 per um), worst 14 of 15 on a left side "
                      "of 6.000 um"),
    ("met1_gap", "met1 strap broken on 1 side of p+ rings, longest gap 0.005 um on a left side"),
    ("met1_notch_to_centre", "met1 strap broken on 1 side of p+ rings, longest gap 0.005 um on a left side"),
    ("li_gap", "li strap broken on 1 side of p+ rings, longest gap 0.005 um on a left side"),
    ("missing", "no file at"),
    ("garbage", "cannot read"),
    ("no_argument", "no layout given"),
])
def test_faults_fail(runs, case, reason):
    code, output = runs[case]
    assert code == 1, output
    assert f"guard ring: {reason}" in output
    assert "inside closed, contacted rings" not in output


def test_limits_follow_side_length(runs):
    lengths = runs["lengths"]
    assert lengths == {"left": 7800, "bottom": 27950, "ring_left": 6000}
    assert needed(LICON_PER_UM, 7800) == 19 and needed(MCON_PER_UM, 7800) == 18
    assert needed(LICON_PER_UM, 6000) == 15


def test_single_fault_gives_single_reason(runs):
    for case in ("licon_below", "mcon_below", "met1_gap", "met1_notch_to_centre", "li_gap"):
        code, output = runs[case]
        failures = [line for line in output.splitlines() if not re.match(r"guard ring: [pn]\+ ring at", line)]
        assert code == 1 and len(failures) == 1, output


def test_stripped_ring_fails_for_every_reason(runs):
    code, output = runs["stripped"]
    assert code == 1, output
    assert "guard ring: too few licon on 4 sides of p+ rings (at least 2.4 per um), worst 1 of " in output
    assert "guard ring: too few mcon on 4 sides of p+ rings (at least 2.2 per um), worst 0 of " in output
    assert "guard ring: met1 strap broken on 4 sides of p+ rings" in output
    assert "no closed" not in output and "no licon on" not in output
    assert side_counts(output) == {"left": (7.8, 1, 0), "top": (27.95, 1, 0), "right": (7.8, 1, 0),
                                   "bottom": (27.95, 1, 0)}


@pytest.mark.parametrize("case, picks", [
    ("uneven_a", ["too few licon on 2 sides of p+ rings (at least 2.4 per um), worst 30 of 68 on a bottom side",
                  "too few mcon on 2 sides of p+ rings (at least 2.2 per um), worst 5 of 18 on a right side",
                  "met1 strap broken on 2 sides of p+ rings, longest gap 0.010 um on a right side",
                  "li strap broken on 2 sides of p+ rings, longest gap 0.010 um on a top side"]),
    ("uneven_b", ["too few licon on 2 sides of p+ rings (at least 2.4 per um), worst 5 of 19 on a left side",
                  "too few mcon on 2 sides of p+ rings (at least 2.2 per um), worst 30 of 62 on a top side",
                  "met1 strap broken on 2 sides of p+ rings, longest gap 0.010 um on a left side",
                  "li strap broken on 2 sides of p+ rings, longest gap 0.010 um on a bottom side"]),
])
def test_worst_side_is_reported(runs, case, picks):
    code, output = runs[case]
    assert code == 1, output
    for pick in picks:
        assert f"guard ring: {pick}" in output


def test_report_marks_each_fault(runs):
    report = rdb.ReportDatabase("")
    report.load(str(runs["reports"]["uneven_a"]))
    items = {category.name(): category.num_items() for category in report.each_category()}
    assert items == {"untyped_gate": 0, "nmos_outside_ring": 0, "pmos_outside_ring": 0, "p_ring_side_bare": 0,
                     "n_ring_side_bare": 0, "p_ring_met1_gap": 2, "p_ring_li_gap": 2, "p_ring_few_licon": 2,
                     "p_ring_few_mcon": 2, "n_ring_met1_gap": 0, "n_ring_li_gap": 0, "n_ring_few_licon": 0,
                     "n_ring_few_mcon": 0}


def test_side_counts_match_layout(runs, built):
    # the deck's counts against a recount of the drawn contacts that li (and met1) cover
    for name in CLEAN:
        layout = db.Layout()
        layout.read(str(built / "gds" / f"{name}.gds"))
        top = layout.top_cell()
        li = region(layout, top, LI).merged()
        met1 = region(layout, top, MET1).merged()
        licon = region(layout, top, LICON).inside(li)
        mcon = region(layout, top, MCON).inside(li & met1)
        expected = {}
        for side in ("left", "top", "right", "bottom"):
            box = side_box(layout, top, side)
            strip = db.Region(box)
            length = max(box.width(), box.height()) / 1000
            expected[side] = (length, licon.inside(strip).count(), mcon.inside(strip).count())
        printed = side_counts(runs[name][1])
        assert printed == expected, name
        for length, licons, mcons in printed.values():
            assert licons >= LICON_PER_UM * Fraction(str(length)) and mcons >= MCON_PER_UM * Fraction(str(length))


@pytest.mark.xfail(strict=True, reason="the deck counts contacts a side but not their spacing, so a side may hold "
                                       "its allowed shortfall in one run (4.9 um of tap without licon on the "
                                       "input pair's long side)")
def test_bare_run_on_side_fails(runs):
    code, output = runs["licon_run"]
    assert code == 1, output
