import math

import pytest

from kadcell import catalog
from kadcell import cascode_mirror as module
from kadcell.cascode_mirror import CascodeMirror

MIRRORS = [cell for cell in catalog.CELLS if isinstance(cell, CascodeMirror)]


def drawn_units(cell):
    """Centre of every unit by branch, read from the via of its drain strip on the branch's bus."""
    layout = cell.layout()
    strips, _ = cell.row_plan()
    row_end = strips[-1][2]
    units = {index: [] for index in range(len(cell.ratios))}
    for via in layout.on("via1"):
        x, y = (via.x0 + via.x1) / 2, (via.y0 + via.y1) / 2
        if x > row_end:
            continue
        row, offset = divmod(y, cell.row_pitch())
        for index in units:
            low = cell.top() + module.OUT_BUS + module.BUS_PITCH * index
            if low <= offset <= low + module.BUS:
                units[index].append((x, row))
    return units


@pytest.mark.parametrize("cell", MIRRORS, ids=lambda c: c.name)
def test_every_branch_gets_its_units(cell):
    grid = cell.arrangement()
    assert len(grid) == cell.rows and all(len(row) == cell.columns for row in grid)
    counts = [sum(row.count(index) for row in grid) for index in range(len(cell.ratios))]
    assert counts == list(cell.ratios)
    assert {index: len(found) for index, found in drawn_units(cell).items()} == dict(enumerate(cell.ratios))


@pytest.mark.parametrize("cell", MIRRORS, ids=lambda c: c.name)
def test_even_branches_are_centred_and_the_drawing_agrees(cell):
    errors = cell.centroid_errors()
    units = drawn_units(cell)
    every = [unit for found in units.values() for unit in found]
    centre_x = sum(x for x, _ in every) / len(every)
    centre_y = sum(row for _, row in every) / len(every) * cell.row_pitch()
    print(f"\n{cell.name} centroid errors in finger pitches ({cell.finger_pitch() / 1000:.3f} um):")
    for index, ratio in enumerate(cell.ratios):
        distance, pitches = errors[index]
        print(f"  {cell.branches()[index]:5} {ratio:3d} units  {pitches:.4f}")
        found = units[index]
        dx = sum(x for x, _ in found) / len(found) - centre_x
        dy = sum(row for _, row in found) / len(found) * cell.row_pitch() - centre_y
        assert math.hypot(dx, dy) / 1000 == pytest.approx(distance, abs=1e-9)
        if ratio % 2 == 0:
            assert pitches == 0


def test_centroid_errors_of_the_stage_mirrors():
    n = catalog.find("cascode_mirror_n").centroid_errors()
    assert [round(pitches, 4) for _, pitches in n] == [0, 0, 0.1385, 0.1385, 0]
    p = catalog.find("cascode_mirror_p").centroid_errors()
    assert [round(pitches, 4) for _, pitches in p] == [0, 0.0182, 0.0182]


def test_a_lone_odd_branch_takes_the_centre():
    cell = CascodeMirror("t", ratios=[1, 4, 8], mirror_w=1.0, mirror_l=0.5, cascode_w=1.0, cascode_l=0.15)
    assert cell.arrangement()[0][6] == 0
    assert [pitches for _, pitches in cell.centroid_errors()] == [0, 0, 0]


def test_two_odd_branches_share_the_innermost_pair():
    cell = CascodeMirror("t", ratios=[1, 3], mirror_w=1.0, mirror_l=0.5, cascode_w=1.0, cascode_l=0.15)
    assert cell.arrangement() == [[1, 0, 1, 1]]
    half = cell.unit_pitch() / 2
    assert [pitches for _, pitches in cell.centroid_errors()] == pytest.approx(
        [half / cell.finger_pitch(), half / 3 / cell.finger_pitch()])


def test_schematic_lists_every_stack():
    cell = catalog.find("cascode_mirror_n_small")
    circuit = cell.schematic()
    assert circuit.ports == ["in", "out1", "vcasc", "vss"]
    assert len(circuit.devices) == 4 * sum(cell.ratios)
    assert "XMout1_3 out1_m3 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in circuit.devices
    assert "XCout1_3 out1 vcasc out1_m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in circuit.devices
    p = catalog.find("cascode_mirror_p").schematic()
    assert p.ports == ["in", "out1", "out2", "vcasc", "vdd"]
    assert "XCout2_109 out2 vcasc out2_m109 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15" in p.devices


def test_layout_ports_and_wells():
    n = catalog.find("cascode_mirror_n_small").layout()
    assert sorted(n.ports()) == ["in", "out1", "vcasc", "vss"]
    assert not n.on("nwell") and n.on("psd")
    p = catalog.find("cascode_mirror_p_small").layout()
    assert sorted(p.ports()) == ["in", "out1", "vcasc", "vdd"]
    well = p.on("nwell")
    assert len(well) == 1
    x0, y0, x1, y1 = p.bbox(["pdiff"])
    assert well[0].x0 < x0 and well[0].y0 < y0 and well[0].x1 > x1 and well[0].y1 > y1


def test_unequal_fingers_step_the_diffusion():
    equal = CascodeMirror("t", ratios=[1, 1], mirror_w=2.0, mirror_l=0.5, cascode_w=2.0, cascode_l=0.5)
    stepped = CascodeMirror("t", ratios=[1, 1], mirror_w=2.0, mirror_l=0.5, cascode_w=1.0, cascode_l=0.5)
    assert equal.mid_width() == 250 and stepped.mid_width() == 330
    heights = {rect.height for rect in stepped.layout().on("ndiff")}
    assert heights == {1000, 500}


@pytest.mark.parametrize("kwargs, message", [
    (dict(ratios=[]), "needs an input and at least one output"),
    (dict(ratios=[4]), "needs an input and at least one output"),
    (dict(ratios=None), "needs an input and at least one output"),
    (dict(ratios=[1, 2.5]), "not a whole number"),
    (dict(ratios=[1, 2.0]), "not a whole number"),
    (dict(ratios=[1, "2"]), "not a whole number"),
    (dict(ratios=[1, True]), "not a whole number"),
    (dict(ratios=[1, 0]), "at least 1 unit"),
    (dict(ratios=[-1, 2]), "at least 1 unit"),
    (dict(kind="x"), "neither"),
    (dict(ratios=[1, 2], rows=2), "do not fill 2 equal rows"),
    (dict(rows=0), "positive whole number"),
    (dict(dummies=-1), "0 or more"),
    (dict(mirror_l=0.145), "mirror L = 0.145 um is below the 0.15 um minimum"),
    (dict(cascode_l=0.1), "cascode L = 0.1 um is below"),
    (dict(cascode_l=0.152), "off the 5 nm grid"),
    (dict(mirror_w=0.83), "finger width 0.415 um is below 0.42 um"),
    (dict(cascode_w=0.8), "finger width 0.4 um is below 0.42 um"),
    (dict(mirror_w=0.845), "two fingers on the 5 nm grid"),
])
def test_mirror_rejects_bad_input(kwargs, message):
    sizes = dict(kind="n", ratios=[1, 2], mirror_w=1.0, mirror_l=0.5, cascode_w=1.0, cascode_l=0.15)
    sizes.update(kwargs)
    with pytest.raises(ValueError, match=message):
        CascodeMirror("bad", **sizes)


def test_mirror_just_inside_the_limits():
    cell = CascodeMirror("ok", "p", [1, 1], mirror_w=0.84, mirror_l=0.15, cascode_w=0.84, cascode_l=0.15,
                         dummies=0)
    assert cell.mirror_finger == 420
    assert len(cell.layout().on("pdiff")) > 0
