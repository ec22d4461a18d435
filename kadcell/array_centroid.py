"""Centroids of the groups of a MiM array, read from its GDS.

Every drawn capm shape is a unit, and the net of its bottom plate is the net
of the met3 under it, traced through via2 and met2 to the port labels. The map
says only which bottom-plate net belongs to which group and how many units
each group has.

    python3 -m kadcell.array_centroid GDS --map MAP [--rings N] [--limit PITCH]
"""

import argparse
import sys
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from kadcell.capmap import LIMIT, MapError, read_map
from kadcell.gds import LayoutError, index, read_top

# columns and rows may stray from an even pitch by this much, in database units
GRID_TOLERANCE = 5


class CheckError(LayoutError):
    pass


@dataclass(frozen=True)
class Unit:
    x: int
    y: int
    net: str


@dataclass(frozen=True)
class Offset:
    token: str
    bottom: str
    top: str
    units: int
    expected: int
    dx: Fraction
    dy: Fraction

    @property
    def error(self):
        return max(abs(self.dx), abs(self.dy))


@dataclass
class Verdict:
    rows: int
    columns: int
    pitch: tuple
    offsets: list
    dummies: int
    dummies_expected: int
    failures: list


def read_units(path):
    """Bottom-plate net and doubled centre (x, y), in database units, of every capm shape."""
    layout, top = read_top(path)
    layers = {name: index(layout, name) for name in ("met2", "met2_label", "via2", "met3", "met3_label", "capm")}

    capms = db.Region(top.begin_shapes_rec(layers["capm"]))
    shapes = list(capms.each_merged())
    if not shapes:
        raise CheckError(f"{path}: no capm shapes in {top.name}")

    # bottom plates only: met4 and via3 would join every top plate to its plate below
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    met2 = extractor.make_polygon_layer(layers["met2"], "met2")
    via2 = extractor.make_polygon_layer(layers["via2"], "via2")
    met3 = extractor.make_polygon_layer(layers["met3"], "met3")
    met2_label = extractor.make_text_layer(layers["met2_label"], "met2_label")
    met3_label = extractor.make_text_layer(layers["met3_label"], "met3_label")
    for layer in (met2, via2, met3):
        extractor.connect(layer)
    extractor.connect(met2, via2)
    extractor.connect(via2, met3)
    extractor.connect(met2, met2_label)
    extractor.connect(met3, met3_label)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CheckError(f"{path}: no nets extracted from {top.name}")

    plates = []
    for net in circuit.each_net():
        region = extractor.shapes_of_net(net, met3, True)
        if not region.is_empty():
            plates.append((net, region))

    units = []
    for shape in shapes:
        box = shape.bbox()
        where = f"capm at ({box.center().x * layout.dbu:.3f}, {box.center().y * layout.dbu:.3f}) um"
        single = db.Region(shape)
        found = [net for net, region in plates if not single.overlapping(region).is_empty()]
        if not found:
            raise CheckError(f"{path}: {where} has no met3 under it")
        if len(found) > 1:
            raise CheckError(f"{path}: {where} lies over {len(found)} met3 nets")
        names = [name for name in found[0].name.split(",") if name]
        if not names:
            raise CheckError(f"{path}: the bottom plate of the {where} is on no labelled net "
                             f"({found[0].expanded_name()})")
        if len(names) > 1:
            raise CheckError(f"{path}: the bottom plate of the {where} joins the labels {', '.join(names)}")
        # centres are kept doubled so that they stay integer
        units.append(Unit(box.left + box.right, box.bottom + box.top, names[0]))
    side = sorted(min(shape.bbox().width(), shape.bbox().height()) for shape in shapes)[len(shapes) // 2]
    return units, 2 * side, layout.dbu


def middle(values):
    values = sorted(values)
    count = len(values)
    return Fraction(values[(count - 1) // 2] + values[count // 2], 2)


def grid(values, gap, axis):
    """Positions of the columns (or rows) that the values fall into, and the pitch between them."""
    values = sorted(values)
    clusters = [[values[0]]]
    for value in values[1:]:
        if value - clusters[-1][-1] > gap:
            clusters.append([])
        clusters[-1].append(value)
    places = [middle(cluster) for cluster in clusters]
    if len(places) < 2:
        raise CheckError(f"the capm shapes stand in one {axis}")
    pitch = (places[-1] - places[0]) / (len(places) - 1)
    for number, place in enumerate(places):
        if abs(place - places[0] - number * pitch) > 2 * GRID_TOLERANCE:
            raise CheckError(f"the capm {axis}s are not evenly spaced ({axis} {number} is "
                             f"{float(place - places[0] - number * pitch) / 2:.1f} database units off)")
    return places, pitch


def judge(units, side, capmap, rings=1, limit=LIMIT):
    """Place every unit on the drawn grid and compare the groups with the map."""
    xs, pitch_x = grid([unit.x for unit in units], side // 2, "column")
    ys, pitch_y = grid([unit.y for unit in units], side // 2, "row")
    centre = ((xs[0] + xs[-1]) / 2, (ys[0] + ys[-1]) / 2)
    groups = {group.bottom: group for group in capmap.groups.values()}
    known = set(groups) | {capmap.dummy_net}
    strangers = sorted({unit.net for unit in units} - known)
    if strangers:
        raise CheckError(f"bottom plates on {', '.join(strangers)}, which the map {capmap.path} does not name")

    places = {}
    for unit in units:
        column = round((unit.x - xs[0]) / pitch_x)
        row = round((unit.y - ys[0]) / pitch_y)
        if abs(unit.x - xs[0] - column * pitch_x) > pitch_x / 4 or abs(unit.y - ys[0] - row * pitch_y) > pitch_y / 4:
            raise CheckError(f"a capm on {unit.net} stands off the grid, near row {row}, column {column}")
        if (row, column) in places:
            raise CheckError(f"two capm shapes at row {row}, column {column}")
        places[(row, column)] = unit

    failures = []
    height, width = len(capmap.rows) + 2 * rings, len(capmap.rows[0]) + 2 * rings
    if (len(ys), len(xs)) != (height, width):
        failures.append(f"the drawn array has {len(ys)} rows x {len(xs)} columns of capm, the map with "
                        f"{rings} ring{'s' if rings > 1 else ''} gives {height} x {width}")

    # dummies of the rings and of the map, rows counted from the bottom
    dummy_places = []
    for row in range(height):
        for column in range(width):
            inner = rings <= row < height - rings and rings <= column < width - rings
            if inner and capmap.rows[height - 1 - row - rings][column - rings] != capmap.dummy_token:
                continue
            dummy_places.append((row, column, not inner))
    for row, column, ring in dummy_places:
        unit = places.get((row, column))
        kind = "ring" if ring else "map"
        if unit is None:
            failures.append(f"dummy place of the {kind} at row {row}, column {column} holds no capm")
        elif unit.net != capmap.dummy_net:
            failures.append(f"dummy place of the {kind} at row {row}, column {column} holds a capm on {unit.net}")
    dummies = sum(1 for unit in units if unit.net == capmap.dummy_net)
    if dummies != len(dummy_places):
        failures.append(f"{dummies} capm on {capmap.dummy_net}, the map with its rings has {len(dummy_places)} dummies")

    offsets = []
    for token, group in capmap.groups.items():
        mine = [unit for unit in units if unit.net == group.bottom]
        expected = sum(row.count(token) for row in capmap.rows)
        if not mine:
            failures.append(f"group {token} has no capm on {group.bottom}, the map has {expected}")
            continue
        if len(mine) != expected:
            failures.append(f"group {token} has {len(mine)} capm on {group.bottom}, the map has {expected}")
        dx = (Fraction(sum(unit.x for unit in mine), len(mine)) - centre[0]) / pitch_x
        dy = (Fraction(sum(unit.y for unit in mine), len(mine)) - centre[1]) / pitch_y
        offsets.append(Offset(token, group.bottom, group.top, len(mine), expected, dx, dy))

    largest = worst(offsets)
    if largest and largest.error > limit:
        failures.insert(0, f"group {largest.token} centroid is {float(largest.error):.3f} pitch off the array "
                           f"centre (dx {float(largest.dx):.3f}, dy {float(largest.dy):.3f}), above the limit "
                           f"of {float(limit):.3f}")
    return Verdict(len(ys), len(xs), (pitch_x / 2, pitch_y / 2), offsets, dummies, len(dummy_places), failures)


def worst(offsets):
    """The offset with the largest error; the first one on a tie."""
    largest = None
    for offset in offsets:
        if largest is None or offset.error > largest.error:
            largest = offset
    return largest


def report(name, verdict, capmap, rings, limit, dbu):
    pitch_x, pitch_y = (float(pitch) * dbu for pitch in verdict.pitch)
    lines = [f"{name}: {len(verdict.offsets)} groups, {verdict.rows} rows x {verdict.columns} columns of capm "
             f"with {rings} ring{'s' if rings > 1 else ''}, pitch {pitch_x:.3f} um x {pitch_y:.3f} um, "
             f"errors in unit pitches",
             f"{'group':<7} {'bottom':<8} {'top':<8} {'units':>5} {'map':>5} {'dx':>7} {'dy':>7}"]
    for offset in verdict.offsets:
        lines.append(f"{offset.token:<7} {offset.bottom:<8} {offset.top:<8} {offset.units:>5} {offset.expected:>5} "
                     f"{float(offset.dx):>7.3f} {float(offset.dy):>7.3f}")
    lines.append(f"{'dummy':<7} {capmap.dummy_net:<8} {'':<8} {verdict.dummies:>5} {verdict.dummies_expected:>5}")
    largest = worst(verdict.offsets)
    if largest:
        lines.append(f"worst group {largest.token}: {float(largest.error):.3f} pitch, limit {float(limit):.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kadcell.array_centroid",
                                     description="centroids of the groups of a MiM array, from its GDS")
    parser.add_argument("gds", help="GDS of the array")
    parser.add_argument("--map", required=True, help="group map of the array")
    parser.add_argument("--rings", type=int, default=1, help="rings of dummy units around the map (default 1)")
    parser.add_argument("--limit", type=Fraction, default=LIMIT,
                        help=f"largest centroid error of any group, in unit pitches (default {float(LIMIT)})")
    args = parser.parse_args(argv)
    if args.limit < 0:
        print(f"array_centroid: error: limit {args.limit} must be zero or more", file=sys.stderr)
        return 2
    if args.rings < 1:
        print(f"array_centroid: error: {args.rings} rings, an array has at least one", file=sys.stderr)
        return 2

    try:
        capmap = read_map(args.map)
        units, side, dbu = read_units(args.gds)
        verdict = judge(units, side, capmap, args.rings, args.limit)
    except (MapError, LayoutError) as error:
        print(f"array_centroid: error: {error}", file=sys.stderr)
        return 2

    print("\n".join(report(args.gds, verdict, capmap, args.rings, args.limit, dbu)))
    for failure in verdict.failures:
        print(f"array_centroid: FAIL {failure}", file=sys.stderr)
    if verdict.failures:
        return 1
    print("array_centroid: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
