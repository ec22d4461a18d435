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
SHORT_TAB_TOP = SHORT_TOP + 85
OVERLAP = 100
SUM_LOW = SHORT_TOP + METAL4_SPACE
SUM_HIGH = SUM_LOW + SUM_TRACK
LINK = 1000

SUM_VERTICAL = 1000
SHIELD_GAP = 1000
SHIELD_JOIN = 1000
SHIELD = "shield"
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

    def places(self):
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
        capmap, rows = self.places()
        middle = (len(rows[0]) - 1) / 2
        channels = []
        for below, above in zip(rows, rows[1:]):
            left = [capmap.groups[t].bottom for c, t in enumerate(below) if t in capmap.groups and c < middle]
            right = [capmap.groups[t].bottom for c, t in enumerate(above) if t in capmap.groups and c >= middle]
            channels.append((list(dict.fromkeys(left)), list(dict.fromkeys(right))))
        return capmap, rows, channels

    def layout(self):
        capmap, rows, channels = self.plan()
        layout = Layout(self.name)
        unit = to_nm(self.unit)
        tracks = max([1] + [max(len(left), len(right)) for left, right in channels])
        grid = Grid(rows, unit, 2 * FIRST_TRACK + (tracks - 1) * TRACK_PITCH)
        self._units(layout, grid)
        self._dummies(layout, grid, capmap.dummy_token)
        self._top_plates(layout, grid, capmap)
        banks = Banks(grid, capmap.bottom_nets())
        reach = self._bottom_plates(layout, grid, capmap, channels, banks)
        self._buses(layout, grid, capmap, banks, reach)
        return layout

    def _units(self, layout, grid):
        unit = grid.unit
        for row in range(grid.height):
            for column in range(grid.width):
                x0, y0 = grid.origin(row, column)
                layout.paint("m3", x0 - PLATE, y0 - PLATE, x0 + unit + PLATE, y0 + unit + PLATE)
                layout.paint("mimcap", x0, y0, x0 + unit, y0 + unit)
                layout.paint("mimcc", x0 + CONTACT_INSET, y0 + CONTACT_INSET,
                             x0 + unit - CONTACT_INSET, y0 + unit - CONTACT_INSET)
                layout.paint("m4", x0, y0, x0 + unit, y0 + unit)

    def _dummies(self, layout, grid, dummy):
        # top plate shorted to the bottom plate just above the unit, met3 joined towards the ring
        unit = grid.unit
        for row in range(grid.height):
            for column in range(grid.width):
                if grid.rows[row][column] != dummy:
                    continue
                x0, y0 = grid.origin(row, column)
                middle, top = x0 + unit // 2, y0 + unit
                layout.paint("m3", middle - SHORT_TAB // 2, top, middle + SHORT_TAB // 2, top + SHORT_TAB_TOP)
                layout.paint("via3", middle - VIA3 // 2, top + VIA3_TO_CAP,
                             middle + VIA3 // 2, top + VIA3_TO_CAP + VIA3)
                layout.paint("m4", middle - VIA3 // 2 - METAL4_OVER_VIA3, top - OVERLAP,
                             middle + VIA3 // 2 + METAL4_OVER_VIA3, top + SHORT_TOP)
                if column + 1 < grid.width and grid.rows[row][column + 1] == dummy:
                    layout.paint("m3", x0 + unit, y0 - PLATE, x0 + grid.pitch_x, y0 + unit + PLATE)
                if row + 1 < grid.height and grid.rows[row + 1][column] == dummy:
                    layout.paint("m3", middle - LINK // 2, top, middle + LINK // 2, top + grid.channel)

    def _top_plates(self, layout, grid, capmap):
        # side p climbs to a track above its row and side n drops to one below, so stubs never cross
        tops = capmap.top_nets()
        if len(tops) > 2:
            raise ValueError(f"{self.name}: {len(tops)} top-plate nets, the array routes two")
        up, down = tops[0], tops[-1]
        stubs = {up: {}, down: {}}
        unit = grid.unit
        for row in range(grid.height):
            for column in range(grid.width):
                token = grid.rows[row][column]
                if token not in capmap.groups:
                    continue
                x0, y0 = grid.origin(row, column)
                middle = x0 + unit // 2
                if capmap.groups[token].top == up:
                    layout.paint("m4", middle - STUB // 2, y0 + unit - OVERLAP,
                                 middle + STUB // 2, y0 + unit + SUM_HIGH)
                else:
                    layout.paint("m4", middle - STUB // 2, y0 - SUM_HIGH, middle + STUB // 2, y0 + OVERLAP)
                stubs[capmap.groups[token].top].setdefault(row, []).append(middle)

        top = grid.top()
        west, east = grid.west(), grid.east()
        for row, middles in stubs[up].items():
            y0 = row * grid.pitch_y + unit + SUM_LOW
            layout.paint("m4", west - SUM_VERTICAL, y0, max(middles) + STUB // 2, y0 + SUM_TRACK)
        if stubs[up]:
            low = min(stubs[up]) * grid.pitch_y + unit + SUM_LOW
            layout.paint("m4", west - SUM_VERTICAL, low, west, top)
            layout.label(up, "m4", west - SUM_VERTICAL, low, west, top)
        if down == up:
            return
        for row, middles in stubs[down].items():
            y1 = row * grid.pitch_y - SUM_LOW
            layout.paint("m4", min(middles) - STUB // 2, y1 - SUM_TRACK, east + SUM_VERTICAL, y1)
        if stubs[down]:
            low = min(stubs[down]) * grid.pitch_y - SUM_HIGH
            layout.paint("m4", east, low, east + SUM_VERTICAL, top)
            layout.label(down, "m4", east, low, east + SUM_VERTICAL, top)

    def _bottom_plates(self, layout, grid, capmap, channels, banks):
        """Tabs down to met2 tracks in the channels, which run out to the met3 verticals."""
        quarter = grid.unit // 4 // 5 * 5
        reach = {}
        for below, (left, right) in enumerate(channels):
            levels = {-1: {net: level for level, net in enumerate(left)},
                      1: {net: level for level, net in enumerate(right)}}
            ends = {}
            for column in range(grid.width):
                for row, side in ((below, -1), (below + 1, 1)):
                    token = grid.rows[row][column]
                    if token not in capmap.groups or grid.is_left(column) != (side < 0):
                        continue
                    net = capmap.groups[token].bottom
                    y = grid.track_y(below, levels[side][net])
                    x0, y0 = grid.origin(row, column)
                    middle = x0 + grid.unit // 2 - side * quarter
                    if side < 0:
                        layout.paint("m3", middle - TAB // 2, y0 + grid.unit, middle + TAB // 2, y + TAB_END)
                    else:
                        layout.paint("m3", middle - TAB // 2, y - TAB_END, middle + TAB // 2, y0)
                    _via2(layout, middle, y)
                    low, high = ends.get((side, net), (middle, middle))
                    ends[(side, net)] = (min(low, middle), max(high, middle))

            # met2 runs on past the outermost vias, since via2 needs more met2 on two opposite sides
            for (side, net), (low, high) in ends.items():
                y = grid.track_y(below, levels[side][net])
                edge = banks.x(side, net)
                if side < 0:
                    layout.paint("m2", edge - TRACK_END, y - TRACK // 2, high + TRACK_END, y + TRACK // 2)
                else:
                    layout.paint("m2", low - TRACK_END, y - TRACK // 2, edge + TRACK_END, y + TRACK // 2)
                _via2(layout, edge, y)
                reach[(side, net)] = max(reach.get((side, net), y), y)
        return reach

    def _buses(self, layout, grid, capmap, banks, reach):
        """Verticals down to one met2 bus a net below the array."""
        west = min(banks.x(-1, net) for net in banks.nets) - TRACK_END
        east = max(banks.x(1, net) for net in banks.nets) + TRACK_END
        for net in banks.nets:
            y = banks.bus_y(net)
            layout.paint("m2", west, y - BUS // 2, east, y + BUS // 2)
            layout.label(net, "m2", west, y - BUS // 2, east, y + BUS // 2)
            for side in (-1, 1):
                if (side, net) in reach:
                    x = banks.x(side, net)
                    layout.paint("m3", x - VERTICAL // 2, y - BUS // 2, x + VERTICAL // 2,
                                 reach[(side, net)] + TRACK // 2)
                    _via2(layout, x, y)

        # a met3 shield on the dummy net keeps the verticals off the met4 of the top plates
        x0, y0 = grid.origin(grid.height - 1, 0)
        x1, _ = grid.origin(grid.height - 1, grid.width - 1)
        for side, corner in ((-1, x0 - PLATE), (1, x1 + grid.unit + PLATE)):
            x = banks.x(side, SHIELD)
            layout.paint("m3", x - VERTICAL // 2, -PLATE, x + VERTICAL // 2, y0 - PLATE + SHIELD_JOIN)
            span = sorted((x - side * VERTICAL // 2, corner))
            layout.paint("m3", span[0], y0 - PLATE, span[1], y0 - PLATE + SHIELD_JOIN)
        layout.label(capmap.dummy_net, "m3", x0 - PLATE, y0 - PLATE, x0, y0 + grid.unit + PLATE)

    def counts(self):
        capmap, rows = self.places()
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


def _via2(layout, x, y):
    layout.paint("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)


class Grid:
    """Places of the units, the rings included, with row 0 at the bottom."""

    def __init__(self, rows, unit, channel):
        self.rows = rows
        self.height, self.width = len(rows), len(rows[0])
        self.unit = unit
        self.channel = channel
        self.pitch_x = unit + CAP_SPACE
        self.pitch_y = unit + channel

    def origin(self, row, column):
        return column * self.pitch_x, row * self.pitch_y

    def is_left(self, column):
        return column < (self.width - 1) / 2

    def track_y(self, below, level):
        return below * self.pitch_y + self.unit + FIRST_TRACK + level * TRACK_PITCH

    def west(self):
        return -PLATE - CAP_TO_METAL3

    def east(self):
        return (self.width - 1) * self.pitch_x + self.unit + PLATE + CAP_TO_METAL3

    def top(self):
        return (self.height - 1) * self.pitch_y + self.unit + PLATE


class Banks:
    """Slots of the met3 verticals at both sides and of the met2 buses below.

    The shield takes the slot next to the array. Nets declared one after the
    other (the twins of a mirrored map) swap slots between the two sides, so
    that each twin has the shield beside it on one side.
    """

    def __init__(self, grid, nets):
        self.grid = grid
        self.nets = list(nets)
        swapped = list(nets)
        for index in range(0, len(swapped) - 1, 2):
            swapped[index], swapped[index + 1] = swapped[index + 1], swapped[index]
        self.slots = {-1: {net: index for index, net in enumerate([SHIELD] + self.nets)},
                      1: {net: index for index, net in enumerate([SHIELD] + swapped)}}

    def x(self, side, net):
        offset = SUM_VERTICAL + SHIELD_GAP + VERTICAL // 2 + self.slots[side][net] * VERTICAL_PITCH
        return self.grid.west() - offset if side < 0 else self.grid.east() + offset

    def bus_y(self, net):
        return -PLATE - CAP_TO_METAL3 - BUS // 2 - self.nets.index(net) * BUS_PITCH
