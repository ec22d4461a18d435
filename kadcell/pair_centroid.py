"""Common-centroid check of a differential pair, with each gate's net traced in its GDS."""

import argparse
import sys
from fractions import Fraction

import klayout.db as db

from kadcell.gds import LAYERS, LayoutError, index, read_top

# an exact ABBA drawing gives zero, and an A finger swapped with its B
# neighbour moves the sides 2 pitches / 32 = 0.08 um apart in input_pair_large
LIMIT = "0.01"

PORTS = {"A": "ga", "B": "gb"}

# poly up to met5, each layer joined to the next
STACK = ["poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]


class CannotJudge(LayoutError):
    pass


def moments(polygon):
    """Area and first moments of a polygon, exact, in database units."""
    total = [Fraction(0), Fraction(0), Fraction(0)]
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
    for index, points in enumerate(contours):
        twice_area = moment_x = moment_y = 0
        for here, after in zip(points, points[1:] + points[:1]):
            cross = here.x * after.y - after.x * here.y
            twice_area += cross
            moment_x += (here.x + after.x) * cross
            moment_y += (here.y + after.y) * cross
        sign = (1 if twice_area > 0 else -1) * (1 if index == 0 else -1)
        total[0] += sign * Fraction(twice_area, 2)
        total[1] += sign * Fraction(moment_x, 6)
        total[2] += sign * Fraction(moment_y, 6)
    return total


def fingers(path):
    """Side ('A', 'B', 'dummy' or 'both') and moments of every gate finger."""
    layout, top = read_top(path, flat=True)
    shapes = {name: db.Region(top.begin_shapes_rec(index(layout, name))) for name in ("diff", "poly")}
    gates = (shapes["diff"] & shapes["poly"]).merged()
    if gates.is_empty():
        poly, diff = LAYERS["poly"], LAYERS["diff"]
        raise CannotJudge(f"{path} has no gate (poly {poly[0]}/{poly[1]} over diffusion {diff[0]}/{diff[1]})")

    labels = db.Texts(top.begin_shapes_rec(index(layout, "met1_label")))
    names = {text.string for text in labels.each()}
    missing = [port for port in PORTS.values() if port not in names]
    if missing:
        raise CannotJudge(f"{path} has no met1 label {' or '.join(missing)}")

    # connectivity of the drawn shapes
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    conductors = [extractor.make_polygon_layer(index(layout, name), name) for name in STACK]
    text = extractor.make_text_layer(index(layout, "met1_label"), "met1_label")
    diff = extractor.make_polygon_layer(index(layout, "diff"), "diff")
    tap = extractor.make_polygon_layer(index(layout, "tap"), "tap")
    source_drain = diff - conductors[0]
    extractor.register(source_drain, "source_drain")
    licon = conductors[STACK.index("licon")]
    for region in conductors + [source_drain, tap]:
        extractor.connect(region)
    for lower, upper in zip(conductors, conductors[1:]):
        extractor.connect(lower, upper)
    extractor.connect(source_drain, licon)
    extractor.connect(tap, licon)
    extractor.connect(conductors[STACK.index("met1")], text)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CannotJudge(f"no circuit extracted from {path}")

    reach = {side: db.Region() for side in PORTS}
    for net in circuit.each_net():
        found = {label.string for label in extractor.shapes_of_net(net, text, True).each()}
        for side, port in PORTS.items():
            if port in found:
                reach[side] += extractor.shapes_of_net(net, conductors[0], True)

    result = []
    for polygon in gates.each():
        finger = db.Region(polygon)
        sides = [side for side in PORTS if not finger.interacting(reach[side]).is_empty()]
        side = "both" if len(sides) > 1 else sides[0] if sides else "dummy"
        result.append((side, moments(polygon)))
    return result, Fraction(repr(layout.dbu))


def judge(path, limit):
    """Exit status, report lines and failures of one GDS."""
    found, dbu = fingers(path)
    sides = {side: [m for s, m in found if s == side] for side in ("A", "B", "dummy", "both")}

    centroids = {}
    lines = [f"{'side':6} {'port':5} {'fingers':>7} {'x (um)':>10} {'y (um)':>10}"]
    for side, port in PORTS.items():
        if sides[side]:
            area = sum(m[0] for m in sides[side])
            centroids[side] = (sum(m[1] for m in sides[side]) / area, sum(m[2] for m in sides[side]) / area)
            x, y = (float(value * dbu) for value in centroids[side])
            lines.append(f"{side:6} {port:5} {len(sides[side]):7d} {x:10.4f} {y:10.4f}")
        else:
            lines.append(f"{side:6} {port:5} {0:7d} {'-':>10} {'-':>10}")
    lines.append(f"{'dummy':6} {'-':5} {len(sides['dummy']):7d}")

    failures = []
    if sides["both"]:
        failures.append(f"{len(sides['both'])} gate fingers reach both ga and gb")
    else:
        for side, port in PORTS.items():
            if not sides[side]:
                failures.append(f"no gate finger reaches {port}")
        if len(sides["A"]) != len(sides["B"]):
            failures.append(f"unequal finger counts, {len(sides['A'])} on ga and {len(sides['B'])} on gb")
    if len(centroids) == 2:
        dx = (centroids["B"][0] - centroids["A"][0]) * dbu
        dy = (centroids["B"][1] - centroids["A"][1]) * dbu
        apart = float(dx * dx + dy * dy) ** 0.5
        lines.append(f"B - A: x {float(dx):+.4f} um, y {float(dy):+.4f} um, {apart:.4f} um apart "
                     f"(limit {float(limit):.4f} um)")
        if dx * dx + dy * dy > limit * limit:
            failures.append(f"sides A and B are {apart:.4f} um apart, over the {float(limit):.4f} um limit")
    return (1 if failures else 0), lines, failures


def limit_um(text):
    try:
        value = Fraction(text)
    except (ValueError, ZeroDivisionError):
        raise argparse.ArgumentTypeError(f"not a length in um: {text!r}") from None
    if value < 0:
        raise argparse.ArgumentTypeError(f"negative limit: {text}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kadcell.pair_centroid",
                                     description="common-centroid check of a differential pair's GDS")
    parser.add_argument("gds")
    parser.add_argument("--limit", type=limit_um, default=limit_um(LIMIT),
                        help=f"greatest distance between the centroids of the sides, um (default {LIMIT})")
    args = parser.parse_args(argv)

    try:
        status, lines, failures = judge(args.gds, args.limit)
    except LayoutError as error:
        print(f"pair centroid: cannot judge: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # a crash of the reader or the extractor must not read as a failing figure
        print(f"pair centroid: cannot judge: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    print(f"pair centroid of {args.gds}")
    for line in lines:
        print(line)
    for failure in failures:
        print(f"pair centroid: {failure}")
    if not failures:
        print("pair centroid: pass")
    return status


if __name__ == "__main__":
    sys.exit(main())
