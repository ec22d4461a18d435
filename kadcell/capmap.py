"""Group maps of capacitor arrays and the check of their centroids.

A map is a text file. Lines that start with '#' and blank lines are skipped.

    group p0 cp0 sump     token, bottom-plate net, top-plate net
    dummy . vss           token and net of the dummy units
    row . p0 n0 .         one line per row of units, the top row first

Run as ``python3 -m kadcell.capmap MAP [--limit L]``.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

LIMIT = Fraction("0.01")
TOKEN = re.compile(r"^[A-Za-z0-9_.+-]+$")
NET = re.compile(r"^[a-z][a-z0-9_]*$")


class MapError(ValueError):
    pass


@dataclass(frozen=True)
class Group:
    token: str
    bottom: str
    top: str


@dataclass
class CapMap:
    path: str
    groups: dict = field(default_factory=dict)
    dummy_token: str = ""
    dummy_net: str = ""
    rows: list = field(default_factory=list)
    row_lines: list = field(default_factory=list)

    @property
    def shape(self):
        return len(self.rows), len(self.rows[0])

    def units(self, token):
        """Positions (column, row) of a token, with row 0 at the bottom."""
        height = len(self.rows)
        return [(column, height - 1 - line)
                for line, row in enumerate(self.rows)
                for column, name in enumerate(row) if name == token]

    def top_nets(self):
        return list(dict.fromkeys(group.top for group in self.groups.values()))

    def bottom_nets(self):
        return [group.bottom for group in self.groups.values()]


@dataclass(frozen=True)
class Offset:
    group: Group
    units: int
    dx: Fraction
    dy: Fraction

    @property
    def error(self):
        return max(abs(self.dx), abs(self.dy))


def read_map(path):
    path = Path(path)
    if not path.is_file():
        raise MapError(f"{path}: no such map file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise MapError(f"{path}: not a text file") from None
    capmap = CapMap(str(path))
    nets = {}

    # a top-plate net may serve several groups, every other net belongs to one line
    def claim(net, role, number):
        if not NET.match(net):
            raise MapError(f"{path}:{number}: {net!r} is not a net name")
        if net in nets and not nets[net] == role == "top-plate":
            raise MapError(f"{path}:{number}: net {net} is already a {nets[net]} net")
        nets[net] = role

    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        keyword, args = words[0], words[1:]
        if keyword == "group":
            if len(args) == 2:
                raise MapError(f"{path}:{number}: group {args[0]} has no top-plate net")
            if len(args) != 3:
                raise MapError(f"{path}:{number}: a group line needs a token, a bottom-plate net and "
                               f"a top-plate net, got {' '.join(args) or 'nothing'}")
            token, bottom, top = args
            if not TOKEN.match(token):
                raise MapError(f"{path}:{number}: {token!r} is not a token")
            if token in capmap.groups or token == capmap.dummy_token:
                raise MapError(f"{path}:{number}: token {token} is declared twice")
            claim(bottom, "bottom-plate", number)
            claim(top, "top-plate", number)
            capmap.groups[token] = Group(token, bottom, top)
        elif keyword == "dummy":
            if len(args) != 2:
                raise MapError(f"{path}:{number}: a dummy line needs a token and a net")
            if capmap.dummy_token:
                raise MapError(f"{path}:{number}: a second dummy line")
            token, net = args
            if not TOKEN.match(token):
                raise MapError(f"{path}:{number}: {token!r} is not a token")
            if token in capmap.groups:
                raise MapError(f"{path}:{number}: token {token} is declared twice")
            claim(net, "dummy", number)
            capmap.dummy_token, capmap.dummy_net = token, net
        elif keyword == "row":
            if not args:
                raise MapError(f"{path}:{number}: empty row")
            if capmap.rows and len(args) != len(capmap.rows[0]):
                raise MapError(f"{path}:{number}: row of {len(args)} units, the first row has "
                               f"{len(capmap.rows[0])}")
            capmap.rows.append(args)
            capmap.row_lines.append(number)
        else:
            raise MapError(f"{path}:{number}: unknown line {keyword!r} (group, dummy or row)")

    if not capmap.groups:
        raise MapError(f"{path}: no group lines")
    if not capmap.dummy_token:
        raise MapError(f"{path}: no dummy line")
    if not capmap.rows:
        raise MapError(f"{path}: no rows")
    known = set(capmap.groups) | {capmap.dummy_token}
    for number, row in zip(capmap.row_lines, capmap.rows):
        for token in row:
            if token not in known:
                raise MapError(f"{path}:{number}: unknown token {token!r}")
    for token in capmap.groups:
        if not capmap.units(token):
            raise MapError(f"{path}: group {token} has no units")
    return capmap


def offsets(capmap):
    """Centroid offset of every group from the array centre, in unit pitches."""
    height, width = capmap.shape
    centre = (Fraction(width - 1, 2), Fraction(height - 1, 2))
    result = []
    for token, group in capmap.groups.items():
        units = capmap.units(token)
        dx = Fraction(sum(x for x, _ in units), len(units)) - centre[0]
        dy = Fraction(sum(y for _, y in units), len(units)) - centre[1]
        result.append(Offset(group, len(units), dx, dy))
    return result


def worst(found):
    """The offset with the largest error; the first one on a tie."""
    if not found:
        raise MapError("no groups to judge")
    largest = found[0]
    for offset in found[1:]:
        if offset.error > largest.error:
            largest = offset
    return largest


def report(capmap, found, limit):
    height, width = capmap.shape
    lines = [f"{capmap.path}: {len(found)} groups, {height} rows x {width} columns, "
             f"errors in unit pitches",
             f"{'group':<7} {'bottom':<8} {'top':<8} {'units':>5} {'dx':>7} {'dy':>7}"]
    for offset in found:
        group = offset.group
        lines.append(f"{group.token:<7} {group.bottom:<8} {group.top:<8} {offset.units:>5} "
                     f"{float(offset.dx):>7.3f} {float(offset.dy):>7.3f}")
    largest = worst(found)
    lines.append(f"worst group {largest.group.token}: {float(largest.error):.3f} pitch, "
                 f"limit {float(limit):.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kadcell.capmap",
                                     description="centroid errors of the groups of a capacitor map")
    parser.add_argument("map", help="map file")
    parser.add_argument("--limit", type=Fraction, default=LIMIT,
                        help=f"largest centroid error of any group, in unit pitches (default {float(LIMIT)})")
    args = parser.parse_args(argv)
    if args.limit < 0:
        print(f"capmap: error: limit {args.limit} must be zero or more", file=sys.stderr)
        return 2

    try:
        capmap = read_map(args.map)
    except MapError as error:
        print(f"capmap: error: {error}", file=sys.stderr)
        return 2

    found = offsets(capmap)
    print("\n".join(report(capmap, found, args.limit)))
    largest = worst(found)
    if largest.error > args.limit:
        print(f"capmap: FAIL group {largest.group.token} centroid is {float(largest.error):.3f} pitch "
              f"off the array centre (dx {float(largest.dx):.3f}, dy {float(largest.dy):.3f}), "
              f"above the limit of {float(args.limit):.3f}", file=sys.stderr)
        return 1
    print("capmap: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
