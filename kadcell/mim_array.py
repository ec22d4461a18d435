"""Common-centroid array of cap_mim_m3_1 units with a ring of dummy units."""

from dataclasses import dataclass
from pathlib import Path

from kadcell.capmap import read_map
from kadcell.layout import Layout, to_nm
from kadcell.spice import Subckt

MODEL = "sky130_fd_pr__cap_mim_m3_1"
ROOT = Path(__file__).resolve().parents[1]

UNIT_MIN = 2000
UNIT_MAX = 30000

PLATE = 140
CAP_TO_METAL3 = 1340
CAP_SPACE = PLATE + CAP_TO_METAL3
CONTACT_INSET = 80

VIA2 = 280
VIA3 = 320
VIA3_TO_CAP = 80
METAL4_OVER_VIA3 = 5

TAB = 340
TAB_END = 170
TRACK = 340
TRACK_END = 200
TRACK_PITCH = 600
FIRST_TRACK = CAP_TO_METAL3 + TAB_END

STUB = 500
SUM_TRACK = 500
METAL4_SPACE = 300
SHORT_TAB = 600
SHORT_TOP = VIA3_TO_CAP + VIA3 + METAL4_OVER_VIA3
SUM_LOW = SHORT_TOP + METAL4_SPACE
SUM_HIGH = SUM_LOW + SUM_TRACK
LINK = 1000

SUM_VERTICAL = 1000
VERTICAL = 340
VERTICAL_PITCH = 640
BUS = 340
BUS_PITCH = 600


@dataclass
class MimArray:
    """MiM units placed by a group map, inside rings of dummy units.

    The unit is a square capm of side unit um. Every group's top plates join
    its top-plate net in met4 and its bottom plates join its bottom-plate net
    through met2 tracks, met3 verticals at the sides and met2 buses below.
    """

    name: str
    map: str
    unit: float = 7.6
    rings: int = 1

    def __post_init__(self):
        side = to_nm(self.unit)
        if abs(side - self.unit * 1000) > 1e-6:
            raise ValueError(f"{self.name}: unit {self.unit} um is off the 5 nm grid")
        if not UNIT_MIN <= side <= UNIT_MAX:
            raise ValueError(f"{self.name}: unit {self.unit} um is outside the kit's "
                             f"{UNIT_MIN / 1000:g} um to {UNIT_MAX / 1000:g} um")
        if self.rings < 1:
            raise ValueError(f"{self.name}: an array needs at least one ring of dummy units")

    def capmap(self):
        path = Path(self.map)
        return read_map(path if path.is_absolute() else ROOT / path)

    def grid(self):
        """Token of every place, the rings included, indexed [row][column] from the bottom left."""
        capmap = self.capmap()
        dummy = capmap.dummy_token
        width = len(capmap.rows[0]) + 2 * self.rings
        rows = [[dummy] * width for _ in range(self.rings)]
        for row in reversed(capmap.rows):
            rows.append([dummy] * self.rings + list(row) + [dummy] * self.rings)
        rows += [[dummy] * width for _ in range(self.rings)]
        self._check_dummies(rows, dummy)
        return capmap, rows

    def _check_dummies(self, rows, dummy):
        # every dummy reaches the outer ring through dummies, where its met3 is joined
        height, width = len(rows), len(rows[0])
        seen = set()
        stack = [(row, column) for row in range(height) for column in range(width)
                 if rows[row][column] == dummy and (row in (0, height - 1) or column in (0, width - 1))]
        seen.update(stack)
        while stack:
            row, column = stack.pop()
            for near in ((row + 1, column), (row - 1, column), (row, column + 1), (row, column - 1)):
                if (0 <= near[0] < height and 0 <= near[1] < width and near not in seen
                        and rows[near[0]][near[1]] == dummy):
                    seen.add(near)
                    stack.append(near)
        for row in range(height):
            for column in range(width):
                if rows[row][column] == dummy and (row, column) not in seen:
                    raise ValueError(f"{self.name}: the dummy unit at row {row}, column {column} "
                                     f"(from the bottom left, rings included) is walled in by "
                                     f"active units, so its plates cannot reach {self.dummy_net()}")

    def dummy_net(self):
        return self.capmap().dummy_net

    def plan(self):
        """Tracks of every channel: nets of the left half going up and the right half going down."""
        capmap, rows = self.grid()
        height, width = len(rows), len(rows[0])
        middle = (width - 1) / 2
        channels = []
        for channel in range(1, height):
            below, above = rows[channel - 1], rows[channel]
            left = [capmap.groups[t].bottom for c, t in enumerate(below) if t in capmap.groups and c < middle]
            right = [capmap.groups[t].bottom for c, t in enumerate(above) if t in capmap.groups and c >= middle]
            channels.append((list(dict.fromkeys(left)), list(dict.fromkeys(right))))
        return capmap, rows, channels

    def layout(self):
        capmap, rows, channels = self.plan()
        layout = Layout(self.name)
        height, width = len(rows), len(rows[0])
        middle = (width - 1) / 2
        unit = to_nm(self.unit)
        dummy = capmap.dummy_token
        tracks = max([1] + [max(len(left), len(right)) for left, right in channels])
        channel = 2 * FIRST_TRACK + (tracks - 1) * TRACK_PITCH
        pitch_x = unit + CAP_SPACE
        pitch_y = unit + channel
        quarter = unit // 4 // 5 * 5

        def origin(row, column):
            return column * pitch_x, row * pitch_y

        def centre(row, column):
            return column * pitch_x + unit // 2

        def track_y(row_below, level):
            return row_below * pitch_y + unit + FIRST_TRACK + level * TRACK_PITCH

        # units: plate, capm, contact and met4
        for row in range(height):
            for column in range(width):
                x0, y0 = origin(row, column)
                layout.paint("m3", x0 - PLATE, y0 - PLATE, x0 + unit + PLATE, y0 + unit + PLATE)
                layout.paint("mimcap", x0, y0, x0 + unit, y0 + unit)
                layout.paint("mimcc", x0 + CONTACT_INSET, y0 + CONTACT_INSET,
                             x0 + unit - CONTACT_INSET, y0 + unit - CONTACT_INSET)
                layout.paint("m4", x0, y0, x0 + unit, y0 + unit)

        # dummies: top plate shorted to the bottom plate above the unit, met3 joined to the ring
        for row in range(height):
            for column in range(width):
                if rows[row][column] != dummy:
                    continue
                x0, y0 = origin(row, column)
                xc, top = centre(row, column), y0 + unit
                layout.paint("m3", xc - SHORT_TAB // 2, top, xc + SHORT_TAB // 2, top + SHORT_TOP + 85)
                layout.paint("via3", xc - VIA3 // 2, top + VIA3_TO_CAP, xc + VIA3 // 2, top + VIA3_TO_CAP + VIA3)
                layout.paint("m4", xc - VIA3 // 2 - METAL4_OVER_VIA3, top - 100,
                             xc + VIA3 // 2 + METAL4_OVER_VIA3, top + SHORT_TOP)
                if column + 1 < width and rows[row][column + 1] == dummy:
                    layout.paint("m3", x0 + unit, y0 - PLATE, x0 + pitch_x, y0 + unit + PLATE)
                if row + 1 < height and rows[row + 1][column] == dummy:
                    layout.paint("m3", xc - LINK // 2, top, xc + LINK // 2, top + channel)

        # top plates: side p up to its track above the row, side n down to its track below
        tops = capmap.top_nets()
        up_net, down_net = tops[0], tops[-1]
        sum_up, sum_down = {}, {}
        for row in range(height):
            for column in range(width):
                token = rows[row][column]
                if token not in capmap.groups:
                    continue
                net = capmap.groups[token].top
                xc = centre(row, column)
                x0, y0 = origin(row, column)
                if net == up_net:
                    layout.paint("m4", xc - STUB // 2, y0 + unit - 100, xc + STUB // 2, y0 + unit + SUM_HIGH)
                    sum_up.setdefault(row, []).append(xc)
                elif net == down_net:
                    layout.paint("m4", xc - STUB // 2, y0 - SUM_HIGH, xc + STUB // 2, y0 + 100)
                    sum_down.setdefault(row, []).append(xc)
                else:
                    raise ValueError(f"{self.name}: top-plate net {net} is a third one; "
                                     f"the array routes two ({up_net} going up, {down_net} going down)")

        left_edge = -PLATE - CAP_TO_METAL3
        right_edge = (width - 1) * pitch_x + unit + PLATE + CAP_TO_METAL3
        top_edge = (height - 1) * pitch_y + unit + PLATE
        for row, centres in sum_up.items():
            y0 = row * pitch_y + unit + SUM_LOW
            layout.paint("m4", left_edge - SUM_VERTICAL, y0, max(centres) + STUB // 2, y0 + SUM_TRACK)
        for row, centres in sum_down.items():
            y1 = row * pitch_y - SUM_LOW
            layout.paint("m4", min(centres) - STUB // 2, y1 - SUM_TRACK, right_edge + SUM_VERTICAL, y1)
        if sum_up:
            low = min(sum_up) * pitch_y + unit + SUM_LOW
            layout.paint("m4", left_edge - SUM_VERTICAL, low, left_edge, top_edge)
            layout.label(up_net, "m4", left_edge - SUM_VERTICAL, low, left_edge, top_edge)
        if sum_down:
            low = min(sum_down) * pitch_y - SUM_HIGH
            layout.paint("m4", right_edge, low, right_edge + SUM_VERTICAL, top_edge)
            layout.label(down_net, "m4", right_edge, low, right_edge + SUM_VERTICAL, top_edge)

        # bottom plates: tabs to met2 tracks in the channels, met3 verticals at the sides
        nets = capmap.bottom_nets()
        slot = {net: index for index, net in enumerate(nets)}
        left_x = {net: left_edge - SUM_VERTICAL - VERTICAL_PITCH - slot[net] * VERTICAL_PITCH for net in nets}
        right_x = {net: right_edge + SUM_VERTICAL + VERTICAL_PITCH + slot[net] * VERTICAL_PITCH for net in nets}
        reach = {}
        for index, (left, right) in enumerate(channels):
            below = index
            levels_left = {net: level for level, net in enumerate(left)}
            levels_right = {net: level for level, net in enumerate(right)}
            ends = {}
            for column in range(width):
                for row, side, levels in ((below, -1, levels_left), (below + 1, 1, levels_right)):
                    token = rows[row][column]
                    if token not in capmap.groups or (column < middle) != (side < 0):
                        continue
                    net = capmap.groups[token].bottom
                    level = levels[net]
                    y = track_y(below, level)
                    xt = centre(row, column) + (quarter if side < 0 else -quarter)
                    if side < 0:
                        layout.paint("m3", xt - TAB // 2, row * pitch_y + unit, xt + TAB // 2, y + TAB_END)
                    else:
                        layout.paint("m3", xt - TAB // 2, y - TAB_END, xt + TAB // 2, row * pitch_y)
                    layout.paint("via2", xt - VIA2 // 2, y - VIA2 // 2, xt + VIA2 // 2, y + VIA2 // 2)
                    key = (side, net)
                    low, high = ends.get(key, (xt, xt))
                    ends[key] = (min(low, xt), max(high, xt))
            for (side, net), (low, high) in ends.items():
                y = track_y(below, (levels_left if side < 0 else levels_right)[net])
                # met2 runs a little past the outermost vias, since via2 needs more met2 on two opposite sides
                if side < 0:
                    edge = left_x[net]
                    layout.paint("m2", edge - TRACK_END, y - TRACK // 2, high + TRACK_END, y + TRACK // 2)
                else:
                    edge = right_x[net]
                    layout.paint("m2", low - TRACK_END, y - TRACK // 2, edge + TRACK_END, y + TRACK // 2)
                layout.paint("via2", edge - VIA2 // 2, y - VIA2 // 2, edge + VIA2 // 2, y + VIA2 // 2)
                reach[(side, net)] = max(reach.get((side, net), y), y)

        # verticals down to one met2 bus a net below the array
        bus_top = -PLATE - CAP_TO_METAL3
        west = min(left_x.values()) - TRACK_END
        east = max(right_x.values()) + TRACK_END
        for net in nets:
            y = bus_top - BUS // 2 - slot[net] * BUS_PITCH
            layout.paint("m2", west, y - BUS // 2, east, y + BUS // 2)
            layout.label(net, "m2", west, y - BUS // 2, east, y + BUS // 2)
            for side, x in ((-1, left_x[net]), (1, right_x[net])):
                if (side, net) not in reach:
                    continue
                layout.paint("m3", x - VERTICAL // 2, y - BUS // 2, x + VERTICAL // 2, reach[(side, net)] + TRACK // 2)
                layout.paint("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)

        # dummy net on the top row of the ring
        x0, y0 = origin(height - 1, 0)
        layout.label(capmap.dummy_net, "m3", x0 - PLATE, y0 - PLATE, x0, y0 + unit + PLATE)
        return layout

    def counts(self):
        capmap, rows = self.grid()
        found = {}
        for row in rows:
            for token in row:
                found[token] = found.get(token, 0) + 1
        return capmap, found

    def schematic(self):
        capmap, found = self.counts()
        ports = capmap.top_nets() + capmap.bottom_nets() + [capmap.dummy_net]
        circuit = Subckt(self.name, ports)
        for token, group in capmap.groups.items():
            circuit.mim(token, MODEL, group.top, group.bottom, self.unit, self.unit, m=found[token])
        # a dummy has both plates on the dummy net, so LVS drops it as a shorted device
        circuit.mim("dummy", MODEL, capmap.dummy_net, capmap.dummy_net, self.unit, self.unit,
                    m=found[capmap.dummy_token])
        return circuit
