"""Cascoded current mirrors of nfet_01v8 or pfet_01v8 on a common-centroid unit grid."""

import math
from dataclasses import dataclass, field

from kadcell.guard_ring import GuardRing
from kadcell.layout import Layout, to_nm
from kadcell.spice import Subckt

KINDS = {
    "n": {"model": "sky130_fd_pr__nfet_01v8", "diff": "ndiff", "contact": "ndc", "rail": "vss", "ring": "p",
          "tap": "psd", "tap_contact": "psc"},
    "p": {"model": "sky130_fd_pr__pfet_01v8", "diff": "pdiff", "contact": "pdc", "rail": "vdd", "ring": "n",
          "tap": "nsd", "tap_contact": "nsc"},
}

MIN_L = 150
MIN_FINGER_W = 420

CONTACT = 170
DIFF_CONTACT_ENCLOSURE = 60
LI_CONTACT_ENCLOSURE = 80
POLY_CONTACT_ENCLOSURE = 80
POLY_SPACE = 210
POLY_ENDCAP = 130
DIFF_OVERHANG = 250
POLY_TO_DIFF = 75
STRIP = 290
PAD = CONTACT + 2 * POLY_CONTACT_ENCLOSURE
M1_STRIP = 260
M1_CONTACT_ENCLOSURE = 60
VIA1 = 260
BUS = 340
BUS_PITCH = 500
BUS_LEAD = 100
VIA_OVERHANG = 50
TRUNK = 400
TRUNK_PITCH = 800
TRUNK_CLEARANCE = 600
TAP = 410
TAP_CONTACT_INSET = 120
TAP_LI_INSET = 40
ROW_GAP = 300
RING_CLEARANCE = 400

# poly combs sit one poly space past the endcaps of the gates they must not touch
COMB_GAP = POLY_ENDCAP + POLY_SPACE

# vertical plan of a row, in nm from the bottom of its diffusion
GATE_BUS = -1150
RAIL_BUS = -1900
VCASC_BUS = 810
OUT_BUS = 1350


@dataclass
class CascodeMirror:
    """A low-voltage cascode mirror with one diode input and several outputs.

    Sizes are those of one unit in um: the mirror and the cascode device are
    each drawn as two fingers of half the width. The first ratio is the input.
    """

    name: str
    kind: str = "n"
    ratios: list = field(default_factory=lambda: [1, 1])
    mirror_w: float = 5.0
    mirror_l: float = 1.0
    cascode_w: float = 5.0
    cascode_l: float = 0.5
    dummies: int = 1
    rows: int = 1
    ring_width: float = 0.41

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"{self.name}: mirror type {self.kind!r} is neither 'n' nor 'p'")
        if not isinstance(self.ratios, (list, tuple)) or len(self.ratios) < 2:
            raise ValueError(f"{self.name}: the ratio list needs an input and at least one output, got {self.ratios!r}")
        for ratio in self.ratios:
            if isinstance(ratio, bool) or not isinstance(ratio, int):
                raise ValueError(f"{self.name}: ratio {ratio!r} is not a whole number of units")
            if ratio < 1:
                raise ValueError(f"{self.name}: ratio {ratio} must be at least 1 unit")
        if isinstance(self.rows, bool) or not isinstance(self.rows, int) or self.rows < 1:
            raise ValueError(f"{self.name}: rows ({self.rows!r}) must be a positive whole number")
        if sum(self.ratios) % self.rows:
            raise ValueError(f"{self.name}: {sum(self.ratios)} units do not fill {self.rows} equal rows")
        if isinstance(self.dummies, bool) or not isinstance(self.dummies, int) or self.dummies < 0:
            raise ValueError(f"{self.name}: dummies ({self.dummies!r}) must be 0 or more")
        for device, width, length in (("mirror", self.mirror_w, self.mirror_l),
                                      ("cascode", self.cascode_w, self.cascode_l)):
            if to_nm(length) < MIN_L or abs(to_nm(length) - length * 1000) > 1e-6:
                raise ValueError(f"{self.name}: {device} L = {length} um is below the 0.15 um minimum "
                                 "or off the 5 nm grid")
            finger = width * 1000 / 2
            if abs(finger - round(finger)) > 1e-6 or round(finger) % 5:
                raise ValueError(f"{self.name}: {device} W = {width} um does not split into two fingers "
                                 "on the 5 nm grid")
            if round(finger) < MIN_FINGER_W:
                raise ValueError(f"{self.name}: {device} finger width {finger / 1000} um is below 0.42 um")

    # names and sizes

    @property
    def rail(self):
        return KINDS[self.kind]["rail"]

    def branches(self):
        """Net of every branch: the input drain is the gate net."""
        return ["in"] + [f"out{index}" for index in range(1, len(self.ratios))]

    def ports(self):
        return self.branches() + ["vcasc", self.rail]

    @property
    def mirror_finger(self):
        return round(self.mirror_w * 500)

    @property
    def cascode_finger(self):
        return round(self.cascode_w * 500)

    @property
    def columns(self):
        return sum(self.ratios) // self.rows

    def mid_width(self):
        # a step in the diffusion must leave the taller gate its overhang and the other gate its spacing
        if self.mirror_finger == self.cascode_finger:
            return DIFF_OVERHANG
        return DIFF_OVERHANG + POLY_TO_DIFF + 5

    def unit_pitch(self):
        return 2 * (STRIP + to_nm(self.mirror_l) + self.mid_width() + to_nm(self.cascode_l))

    def finger_pitch(self):
        """Pitch of the mirror fingers along a row: two fingers a unit."""
        return self.unit_pitch() / 2

    def top(self):
        return max(self.mirror_finger, self.cascode_finger)

    def row_pitch(self):
        # every row keeps a bus slot for every branch, so the pitch does not depend on the arrangement
        last_bus = self.top() + OUT_BUS + BUS_PITCH * (len(self.ratios) - 1) + BUS
        tap_low = RAIL_BUS + BUS // 2 - TAP // 2
        return last_bus + VIA_OVERHANG + ROW_GAP - tap_low

    # arrangement

    def arrangement(self):
        """Branch index of every unit, grid[row][column], with each branch about the centre."""
        rows, columns = self.rows, self.columns
        pitch_x, pitch_y = self.unit_pitch(), self.row_pitch()

        def distance(cell):
            row, column = cell
            return (((column - (columns - 1) / 2) * pitch_x) ** 2
                    + ((row - (rows - 1) / 2) * pitch_y) ** 2, row, column)

        cells = sorted(((r, c) for r in range(rows) for c in range(columns)), key=distance)
        pairs, centre = [], None
        for cell in cells:
            partner = (rows - 1 - cell[0], columns - 1 - cell[1])
            if partner == cell:
                centre = cell
            elif cell < partner:
                pairs.append((cell, partner))

        grid = [[None] * columns for _ in range(rows)]
        wanted = [count // 2 for count in self.ratios]
        odd = sorted((index for index, count in enumerate(self.ratios) if count % 2),
                     key=lambda index: (self.ratios[index], index))

        # the odd branch with the fewest units takes the centre, the others share the innermost pairs
        if centre is not None:
            grid[centre[0]][centre[1]] = odd.pop(0)
        for first, second in zip(odd[0::2], odd[1::2]):
            near, far = pairs.pop(0)
            grid[near[0]][near[1]] = first
            grid[far[0]][far[1]] = second

        def neighbours(index, cells):
            count = 0
            for row, column in cells:
                for r in range(max(0, row - 1), min(rows, row + 2)):
                    for c in range(max(0, column - 1), min(columns, column + 2)):
                        count += grid[r][c] == index
            return count

        # pairs go out from the centre to the branch furthest behind its share, away from its own units
        remaining = list(wanted)
        for near, far in pairs:
            index = max((i for i in range(len(wanted)) if remaining[i]),
                        key=lambda i: (round(remaining[i] / wanted[i], 9), -neighbours(i, (near, far)), -i))
            remaining[index] -= 1
            grid[near[0]][near[1]] = index
            grid[far[0]][far[1]] = index
        return grid

    def centroid_errors(self):
        """Distance of each branch's centroid from the array centre: (um, finger pitches)."""
        grid = self.arrangement()
        pitch_x, pitch_y = self.unit_pitch(), self.row_pitch()
        errors = []
        for index in range(len(self.ratios)):
            cells = [(r, c) for r in range(self.rows) for c in range(self.columns) if grid[r][c] == index]
            dx = sum(c - (self.columns - 1) / 2 for _, c in cells) / len(cells) * pitch_x
            dy = sum(r - (self.rows - 1) / 2 for r, _ in cells) / len(cells) * pitch_y
            distance = math.hypot(dx, dy) / 1000
            errors.append((distance, distance * 1000 / self.finger_pitch()))
        return errors

    # layout

    def row_plan(self):
        """Strips and gates of one row from left to right, with their x extents in nm."""
        strips, gates = [], []
        length_m, length_c = to_nm(self.mirror_l), to_nm(self.cascode_l)
        mid = self.mid_width()
        x = 0

        def strip(kind, column=None):
            nonlocal x
            strips.append((kind, x, x + STRIP, column))
            x += STRIP

        def gate(kind, length):
            nonlocal x
            gates.append((kind, x, x + length))
            x += length

        for _ in range(self.dummies):
            strip("dummy")
            gate("dummy", length_m)
        for column in range(self.columns):
            strip("rail")
            gate("M", length_m)
            gates.append(("mid", x, x + mid))
            x += mid
            gate("C", length_c)
            strip("out", column)
            gate("C", length_c)
            gates.append(("mid", x, x + mid))
            x += mid
            gate("M", length_m)
        strip("rail")
        for _ in range(self.dummies):
            gate("dummy", length_m)
            strip("dummy")
        return strips, gates

    def layout(self):
        layout = Layout(self.name)
        grid = self.arrangement()
        pitch = self.row_pitch()
        strips, gates = self.row_plan()
        row_end = strips[-1][2]
        branches = self.branches()

        trunk_nets = branches[:1] + ["vcasc"] + branches[1:]
        trunk_x = {net: row_end + TRUNK_CLEARANCE + index * TRUNK_PITCH for index, net in enumerate(trunk_nets)}
        spans = {net: [] for net in trunk_nets}
        rail_buses = []

        for row in range(self.rows):
            base = row * pitch
            buses = self._draw_row(layout, base, strips, gates, grid[row])
            for net, y0, y1 in buses:
                if net == self.rail:
                    rail_buses.append((y0, y1))
                    continue
                layout.paint("m2", -BUS_LEAD, y0, trunk_x[net] + TRUNK, y1)
                self._via(layout, trunk_x[net] + TRUNK // 2, (y0 + y1) // 2)
                spans[net].append((y0, y1))

        # one met1 trunk a net beside the rows
        for net, x0 in trunk_x.items():
            low = min(y0 for y0, _ in spans[net])
            high = max(y1 for _, y1 in spans[net])
            layout.paint("m1", x0, low, x0 + TRUNK, high)
            layout.label(net, "m1", x0, low, x0 + TRUNK, high)

        # guard ring, with the rail buses run out to its right side
        right = trunk_x[trunk_nets[-1]] + TRUNK
        for y0, y1 in rail_buses:
            layout.paint("m2", -BUS_LEAD, y0, right, y1)
        # the ring labels the middle of its left side, so its box is kept on a 10 nm grid
        inner = layout.bbox()
        inner = (_down(inner[0] - RING_CLEARANCE), _down(inner[1] - RING_CLEARANCE),
                 _up(inner[2] + RING_CLEARANCE), _up(inner[3] + RING_CLEARANCE))
        ring = GuardRing(KINDS[self.kind]["ring"], self.rail, self.ring_width)
        outer = ring.draw(layout, inner)
        band = outer[2] - inner[2]
        for y0, y1 in rail_buses:
            layout.paint("m2", right, y0, outer[2], y1)
            self._via(layout, inner[2] + band // 2, (y0 + y1) // 2)
        return layout

    def _via(self, layout, x, y):
        half = VIA1 // 2
        layout.paint("via1", x - half, y - half, x + half, y + half)

    def _draw_row(self, layout, base, strips, gates, row_grid):
        kind = KINDS[self.kind]
        height_m, height_c = self.mirror_finger, self.cascode_finger
        top = self.top()

        # diffusion, stepped in the mid strips when the two fingers differ
        heights = {"dummy": height_m, "rail": height_m, "out": height_c, "M": height_m, "C": height_c}
        for strip_kind, x0, x1, _ in strips:
            layout.paint(kind["diff"], x0, base, x1, base + heights[strip_kind])
        previous = None
        for gate_kind, x0, x1 in gates:
            if gate_kind != "mid":
                layout.paint(kind["diff"], x0, base, x1, base + heights[gate_kind])
                previous = gate_kind
                continue
            near = heights[previous]
            far = height_c if previous == "M" else height_m
            if near == far:
                layout.paint(kind["diff"], x0, base, x1, base + near)
            else:
                split = x0 + DIFF_OVERHANG if near > far else x1 - DIFF_OVERHANG
                layout.paint(kind["diff"], x0, base, split, base + near)
                layout.paint(kind["diff"], split, base, x1, base + far)

        comb_low = (base - COMB_GAP - PAD, base - COMB_GAP)
        comb_high = (base + top + COMB_GAP, base + top + COMB_GAP + PAD)
        gate_bus = (base + GATE_BUS, base + GATE_BUS + BUS)
        rail_bus = (base + RAIL_BUS, base + RAIL_BUS + BUS)
        vcasc_bus = (base + top + VCASC_BUS, base + top + VCASC_BUS + BUS)
        out_buses = {index: (base + top + OUT_BUS + BUS_PITCH * index, base + top + OUT_BUS + BUS_PITCH * index + BUS)
                     for index in sorted(set(row_grid))}
        tap = (rail_bus[0] + BUS // 2 - TAP // 2, rail_bus[0] + BUS // 2 + TAP // 2)

        # gates: mirror gates down to the lower comb, cascode gates up to the upper comb
        dummies = []
        for gate_kind, x0, x1 in gates:
            if gate_kind == "M":
                layout.paint("poly", x0, comb_low[0], x1, base + height_m + POLY_ENDCAP)
            elif gate_kind == "C":
                layout.paint("poly", x0, base - POLY_ENDCAP, x1, comb_high[1])
            elif gate_kind == "dummy":
                layout.paint("poly", x0, comb_low[0], x1, base + height_m + POLY_ENDCAP)
                dummies.append((x0, x1))
        mirror = [(x0, x1) for gate_kind, x0, x1 in gates if gate_kind == "M"]
        layout.paint("poly", mirror[0][0], comb_low[0], mirror[-1][1], comb_low[1])

        rails = [(x0 + x1) // 2 for strip_kind, x0, x1, _ in strips if strip_kind == "rail"]
        layout.paint("poly", rails[0] - PAD // 2, comb_high[0], rails[-1] + PAD // 2, comb_high[1])

        # source and drain strips
        for strip_kind, x0, x1, column in strips:
            centre = (x0 + x1) // 2
            height = heights[strip_kind]
            cx0, cx1 = centre - CONTACT // 2, centre + CONTACT // 2
            layout.paint(kind["contact"], cx0, base + DIFF_CONTACT_ENCLOSURE, cx1,
                         base + height - DIFF_CONTACT_ENCLOSURE)
            layout.paint("mcon", cx0, base + DIFF_CONTACT_ENCLOSURE, cx1, base + height - DIFF_CONTACT_ENCLOSURE)
            li_low = base + DIFF_CONTACT_ENCLOSURE - LI_CONTACT_ENCLOSURE
            li_high = base + height - DIFF_CONTACT_ENCLOSURE + LI_CONTACT_ENCLOSURE
            mx0, mx1 = centre - M1_STRIP // 2, centre + M1_STRIP // 2
            if strip_kind == "out":
                layout.paint("li", cx0, li_low, cx1, li_high)
                bus = out_buses[row_grid[column]]
                layout.paint("m1", mx0, base, mx1, bus[1] + VIA_OVERHANG)
                self._via(layout, centre, (bus[0] + bus[1]) // 2)
            else:
                if strip_kind == "dummy":
                    li_low = comb_low[0]
                layout.paint("li", cx0, li_low, cx1, li_high)
                layout.paint("m1", mx0, tap[0], mx1, base + height)
                self._via(layout, centre, (rail_bus[0] + rail_bus[1]) // 2)

        # mirror comb contacted below every output strip, down to the gate bus
        for strip_kind, x0, x1, _ in strips:
            if strip_kind != "out":
                continue
            centre = (x0 + x1) // 2
            self._poly_contact(layout, centre, comb_low)
            layout.paint("m1", centre - M1_STRIP // 2, gate_bus[0] - VIA_OVERHANG, centre + M1_STRIP // 2,
                         comb_low[1] - POLY_CONTACT_ENCLOSURE + M1_CONTACT_ENCLOSURE)
            self._via(layout, centre, (gate_bus[0] + gate_bus[1]) // 2)

        # cascode comb contacted above every rail strip, up to the vcasc bus
        for centre in rails:
            self._poly_contact(layout, centre, comb_high)
            layout.paint("m1", centre - M1_STRIP // 2,
                         comb_high[0] + POLY_CONTACT_ENCLOSURE - M1_CONTACT_ENCLOSURE,
                         centre + M1_STRIP // 2, vcasc_bus[1] + VIA_OVERHANG)
            self._via(layout, centre, (vcasc_bus[0] + vcasc_bus[1]) // 2)

        # dummy gates of each end joined below and tied through the outer strip
        if dummies:
            for group, strip in ((dummies[:self.dummies], strips[0]), (dummies[self.dummies:], strips[-1])):
                centre = (strip[1] + strip[2]) // 2
                left = min(group[0][0], centre - PAD // 2)
                right = max(group[-1][1], centre + PAD // 2)
                layout.paint("poly", left, comb_low[0], right, comb_low[1])
                low = comb_low[0] + POLY_CONTACT_ENCLOSURE
                layout.paint("pc", centre - CONTACT // 2, low, centre + CONTACT // 2, low + CONTACT)

        # body tap under the rail bus, strapped in met1 to every rail strip, keeps the array within latch-up reach
        row_end = strips[-1][2]
        layout.paint(kind["tap"], 0, tap[0], row_end, tap[1])
        layout.paint("li", TAP_LI_INSET, tap[0] + TAP_LI_INSET, row_end - TAP_LI_INSET, tap[1] - TAP_LI_INSET)
        for layer in (kind["tap_contact"], "mcon"):
            layout.paint(layer, TAP_CONTACT_INSET, tap[0] + TAP_CONTACT_INSET, row_end - TAP_CONTACT_INSET,
                         tap[1] - TAP_CONTACT_INSET)
        layout.paint("m1", 0, tap[0], row_end, tap[1])

        # the input drain bus and the gate bus are one net, joined at the trunk
        names = self.branches()
        buses = [("in", *gate_bus), (self.rail, *rail_bus), ("vcasc", *vcasc_bus)]
        buses += [(names[index], *span) for index, span in out_buses.items()]
        return buses

    def _poly_contact(self, layout, centre, comb):
        low = comb[0] + POLY_CONTACT_ENCLOSURE
        layout.paint("pc", centre - CONTACT // 2, low, centre + CONTACT // 2, low + CONTACT)
        layout.paint("li", centre - CONTACT // 2, comb[0], centre + CONTACT // 2, comb[1])
        layout.paint("mcon", centre - CONTACT // 2, low, centre + CONTACT // 2, low + CONTACT)

    # schematic

    def schematic(self):
        kind = KINDS[self.kind]
        circuit = Subckt(self.name, self.ports())
        half_m, half_c = self.mirror_finger / 1000, self.cascode_finger / 1000
        for branch, count in zip(self.branches(), self.ratios):
            # every finger pair has its own uncontacted mid node, so each stack is listed
            for stack in range(2 * count):
                mid = f"{branch}_m{stack}"
                circuit.mos(f"M{branch}_{stack}", kind["model"], mid, "in", self.rail, self.rail,
                            half_m, self.mirror_l)
                circuit.mos(f"C{branch}_{stack}", kind["model"], branch, "vcasc", mid, self.rail,
                            half_c, self.cascode_l)
        return circuit


def _down(nm):
    return nm // 10 * 10


def _up(nm):
    return -(-nm // 10) * 10
