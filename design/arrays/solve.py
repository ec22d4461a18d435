"""Solve the common-centroid group maps of the MiM unit arrays and write them beside this script.

Run from the project root: python3 design/arrays/solve.py
"""

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
SCRIPT = "design/arrays/solve.py"
DUMMY = "."
DUMMY_NET = "vss"
TOPS = ("sump", "sumn")


@dataclass(frozen=True)
class Spec:
    name: str
    rows: int
    half: int
    groups: tuple
    spread: float
    about: str


ARRAYS = [
    Spec("mim_array", 7, 7,
         (("0", 5), ("1", 5), ("2", 5), ("3", 5), ("4", 5), ("5", 5), ("6", 5), ("fp", 2), ("fn", 2), ("c", 10)),
         0.2, "stage array, seven DAC groups of five, a fixed pair for each reference and ten Cf units a side"),
    Spec("mim_array_small", 2, 2, (("a", 2), ("b", 2)), None,
         "small array, two groups of two units a side"),
    Spec("mim_array_large", 9, 8,
         (("0", 7), ("1", 7), ("2", 7), ("3", 7), ("4", 7), ("5", 7), ("6", 7), ("7", 7), ("fp", 2), ("fn", 2),
          ("c", 12)),
         0.2, "large array, eight DAC groups of seven, a fixed pair for each reference and twelve Cf units a side"),
]


class Search:
    """Exhaustive search for a map built from balanced motifs.

    Places are counted in the left half: column x outwards from the centre
    column, and the row y2 doubled so that it is an integer for any number of
    rows. A unit of side p at (x, y2) has its side-n twin at the mirror place in
    the right half, so each left-half place carries a group and a side, and the
    right half follows.

    Two motifs have their centroid at the array centre on both sides:
    a pair (x, y2) and (x, -y2) of opposite sides, which puts each side's two
    units point-symmetric about the centre, and a triangle made of one place in
    the centre row and a pair of places in rows y2 and -y2 whose signed columns
    cancel the first. Every group is a sum of these, with exactly one triangle
    for a group of odd size. A side of a group has no two units in one column
    or in touching places and no more units in a row than its share, and the
    mean square distance of its units from the centre must lie within the
    spread fraction of the array's own.
    """

    def __init__(self, spec):
        self.spec = spec
        self.steps = 0
        self.sizes = [size for _, size in spec.groups]
        self.caps = [-(-size // spec.rows) for size in self.sizes]
        self.levels = list(range(1 + spec.rows % 2, spec.rows, 2))
        self.centre = spec.rows % 2 == 1
        columns = range(1, spec.half + 1)
        self.columns = list(columns)
        places = [(x, y2) for x in columns for y2 in self.row_values()]
        self.mean = sum(self.moment(x, y2) for x, y2 in places) / len(places)
        if sum(self.sizes) > len(places):
            raise SystemExit(f"{spec.name}: {sum(self.sizes)} units a side do not fit {len(places)} places")
        odd = sum(size % 2 for size in self.sizes)
        if odd and not self.centre:
            raise SystemExit(f"{spec.name}: groups of odd size need an odd number of rows")
        if odd > spec.half:
            raise SystemExit(f"{spec.name}: {odd} groups of odd size, but {spec.half} places in the centre row")

        count = len(self.sizes)
        self.left = list(self.sizes)
        self.units = [[[], []] for _ in range(count)]
        self.row_count = [dict() for _ in range(count)]
        self.moments = [0] * count
        self.owner = {}

    def row_values(self):
        values = [level for level in self.levels] + [-level for level in self.levels]
        return values + ([0] if self.centre else [])

    @staticmethod
    def moment(x, y2):
        # in half pitches, so that rows stay integer when there is no centre row
        return (2 * x) ** 2 + y2 ** 2

    def run(self):
        if not self.triangles(1):
            raise SystemExit(f"{self.spec.name}: no map after {self.steps} steps")
        return self.owner

    # one triangle for every group of odd size, each on the next place of the centre row
    def triangles(self, column):
        self.steps += 1
        pending = [group for group, size in enumerate(self.sizes) if size % 2 and self.left[group] == size]
        if not pending:
            if not self.balanced():
                return False
            self.slots = [(x, level) for level in self.levels for x in self.columns
                          if (x, level) not in self.owner]
            return self.pairs(0)
        if column > self.spec.half:
            return False
        tried = set()
        for group in pending:
            if self.sizes[group] in tried:
                continue
            tried.add(self.sizes[group])
            for side in (1, -1):
                for level in self.levels:
                    for top in self.columns:
                        for bottom in self.columns:
                            for top_side, bottom_side in ((-side, -side), (-side, side), (side, -side)):
                                if side * column + top_side * top + bottom_side * bottom:
                                    continue
                                units = [(column, 0, side), (top, level, top_side), (bottom, -level, bottom_side)]
                                if self.fits(group, units):
                                    self.put(group, units)
                                    if self.unmatched() <= 2 * (len(pending) - 1) and self.triangles(column + 1):
                                        return True
                                    self.take(group, units)
        spare = self.spec.half - column + 1 > len(pending)
        return spare and self.triangles(column + 1)

    def unmatched(self):
        """Places taken above the centre but free below it, or the other way round.

        Pairs need the same columns free in rows y2 and -y2, and each further
        triangle can mend at most two such places.
        """
        count = 0
        for level in self.levels:
            above = {x for x in self.columns if (x, level) in self.owner}
            below = {x for x in self.columns if (x, -level) in self.owner}
            count += len(above ^ below)
        return count

    def balanced(self):
        return self.unmatched() == 0

    # the rest are pairs, level by level and column by column
    def pairs(self, index):
        self.steps += 1
        slots = self.slots
        if index == len(slots):
            return all(left == 0 for left in self.left)
        x, level = slots[index]
        spare = 2 * (len(slots) - index) - sum(self.left)
        tried = set()
        for group in sorted(range(len(self.sizes)), key=lambda group: (-self.left[group], group)):
            if self.left[group] < 2 or self.left[group] % 2:
                continue
            # groups that are equal so far are interchangeable
            key = (self.sizes[group], self.left[group]) if self.left[group] == self.sizes[group] else None
            if key is not None and key in tried:
                continue
            tried.add(key)
            for side in (1, -1):
                units = [(x, level, side), (x, -level, -side)]
                if self.fits(group, units):
                    self.put(group, units)
                    if self.pairs(index + 1):
                        return True
                    self.take(group, units)
        if spare >= 2:
            return self.pairs(index + 1)
        return False

    def fits(self, group, units):
        if any((x, y2) in self.owner for x, y2, _ in units):
            return False
        rows = dict(self.row_count[group])
        for index, (x, y2, side) in enumerate(units):
            rows[y2] = rows.get(y2, 0) + 1
            if rows[y2] > self.caps[group]:
                return False
            same = self.units[group][side > 0] + [(ux, uy) for ux, uy, us in units[:index] if us == side]
            for other_x, other_y2 in same:
                if other_x == x or (abs(other_x - x) <= 1 and abs(other_y2 - y2) <= 2):
                    return False
        if self.spec.spread is not None:
            size = self.sizes[group]
            total = self.moments[group] + sum(self.moment(x, y2) for x, y2, _ in units)
            left = self.left[group] - len(units)
            smallest = min(self.moment(x, 0 if self.centre else 1) for x in self.columns)
            largest = self.moment(self.spec.half, max(self.levels))
            if total + left * smallest > self.mean * size * (1 + self.spec.spread):
                return False
            if total + left * largest < self.mean * size * (1 - self.spec.spread):
                return False
        return True

    def put(self, group, units):
        for x, y2, side in units:
            self.owner[(x, y2)] = (group, side)
            self.units[group][side > 0].append((x, y2))
            self.row_count[group][y2] = self.row_count[group].get(y2, 0) + 1
            self.moments[group] += self.moment(x, y2)
        self.left[group] -= len(units)

    def take(self, group, units):
        for x, y2, side in reversed(units):
            del self.owner[(x, y2)]
            self.units[group][side > 0].pop()
            self.row_count[group][y2] -= 1
            self.moments[group] -= self.moment(x, y2)
        self.left[group] += len(units)


def solve(spec):
    search = Search(spec)
    owner = search.run()
    grid = {}
    for (x, y2), (group, side) in owner.items():
        name = spec.groups[group][0]
        left, right = ("p", "n") if side > 0 else ("n", "p")
        grid[(spec.half - x, y2)] = left + name
        grid[(spec.half + x, y2)] = right + name
    rows = []
    for index in reversed(range(spec.rows)):
        y2 = 2 * index - (spec.rows - 1)
        rows.append([grid.get((column, y2), DUMMY) for column in range(2 * spec.half + 1)])
    return rows, search.steps


def text(spec, rows):
    lines = [f"# {spec.name}: {spec.about}",
             f"# written by {SCRIPT}; change the script and run it again rather than editing this file",
             f"# {len(rows)} rows of {len(rows[0])} units inside the ring of dummy units that the primitive adds"]
    for name, _ in spec.groups:
        lines.append(f"group p{name} cp{name} {TOPS[0]}")
        lines.append(f"group n{name} cn{name} {TOPS[1]}")
    lines.append(f"dummy {DUMMY} {DUMMY_NET}")
    width = max(len(f"p{name}") for name, _ in spec.groups)
    for row in rows:
        lines.append("row " + " ".join(token.ljust(width) for token in row).rstrip())
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 {SCRIPT}")
    parser.add_argument("--out", default=str(HERE), help="folder for the maps")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for spec in ARRAYS:
        start = time.process_time()
        rows, steps = solve(spec)
        path = out / f"{spec.name}.map"
        path.write_text(text(spec, rows))
        print(f"{spec.name}.map: {len(rows)} x {len(rows[0])}, {steps} steps, {time.process_time() - start:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
