"""Small circuits of nfet_01v8 and pfet_01v8 placed in two rows and routed in channels."""

from dataclasses import dataclass

from kadcell.layout import to_nm
from kadcell.spice import Subckt

MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}

MIN_L = 150
MIN_FINGER = 420
MAX_FINGER = 3000

CONTACT = 170
DIFF_CONTACT_ENCLOSURE = 60
LI_CONTACT_ENCLOSURE = 80
STRIP = 290
M1_STRIP = 260
PAD = 330
POLY_ENDCAP = 130
BAR_GAP = 130
PAD_GAP = 125
ISLAND_GAP = 600
WELL_GAP = 2100
DIFF_TO_TAP = 340
TAP = 410
TAP_CONTACT_INSET = 120
TAP_LI_INSET = 40
TAP_TO_WELL = 600
WELL_ENCLOSURE = 180

VIA1 = 260
VIA2 = 280
VIA3 = 320
TRACK = 340
TRACK_PITCH = 600
TRACK_END = 250
STUB_END = 50
CHANNEL_GAP = 300
TRUNK = 340
TRUNK_PITCH = 640
TRUNK_END = 250
LANDING = 700
VIA_CLEAR = 400
LANDING_END = 90
RESERVED_CLEAR = 900


@dataclass(frozen=True)
class Mos:
    """One transistor: nets, total width and length in um, and its number of fingers."""

    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    fingers: int = 1

    def __post_init__(self):
        if self.kind not in MODELS:
            raise ValueError(f"{self.name}: device type {self.kind!r} is neither 'n' nor 'p'")
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise ValueError(f"{self.name}: fingers ({self.fingers!r}) must be a whole number of at least 1")
        if to_nm(self.l) < MIN_L or abs(to_nm(self.l) - self.l * 1000) > 1e-6:
            raise ValueError(f"{self.name}: L = {self.l} um is below 0.15 um or off the 5 nm grid")
        finger = self.w * 1000 / self.fingers
        if abs(finger - round(finger)) > 1e-6 or round(finger) % 5:
            raise ValueError(f"{self.name}: W = {self.w} um does not split into {self.fingers} fingers "
                             "on the 5 nm grid")
        if round(finger) < MIN_FINGER:
            raise ValueError(f"{self.name}: finger width {finger / 1000:g} um is below 0.42 um")
        if round(finger) > MAX_FINGER:
            raise ValueError(f"{self.name}: finger width {finger / 1000:g} um is above "
                             f"{MAX_FINGER / 1000:g} um, so give it more fingers")
        for net in (self.drain, self.gate, self.source, self.body):
            if not net:
                raise ValueError(f"{self.name} has an unnamed terminal")

    @property
    def finger(self):
        return round(self.w * 1000 / self.fingers)

    def strips(self):
        """Net of every source and drain strip from left to right."""
        return [self.source if index % 2 == 0 else self.drain for index in range(self.fingers + 1)]


@dataclass
class Island:
    """One device on its own diffusion, placed in a row."""

    mos: Mos
    x0: int
    well: str


class TwoRows:
    """NMOS row over its channel at the bottom, PMOS row under its channel at the top.

    Devices come in groups, and the NMOS and PMOS devices of a group start at
    the same x so that the nets of a gate stay short. A source or drain strip
    on the rail of its row runs to that rail between the rows. Every other
    strip and every gate runs to a met2 track in the channel of its row. A net
    found in both channels, or in a channel and on a rail, is joined by a met3
    trunk that crosses the rows. PMOS devices sit in one n-well for each body
    net, and the groups of one well must follow each other.
    """

    def __init__(self, groups, rail="vss"):
        self.groups = [list(group) for group in groups]
        self.devices = [device for group in self.groups for device in group]
        self.rail_n = rail
        names = [device.name for device in self.devices]
        doubles = sorted({name for name in names if names.count(name) > 1})
        if doubles:
            raise ValueError(f"device names used twice: {', '.join(doubles)}")
        for device in self.devices:
            if device.kind == "n" and device.body != self.rail_n:
                raise ValueError(f"{device.name}: every nfet body must be {self.rail_n}, not {device.body}")
        self._place()

    # placement

    def _place(self):
        self.islands = {"n": [], "p": []}
        self.wells = []
        ends = {"n": None, "p": None}
        body = None
        for group in self.groups:
            bodies = {device.body for device in group if device.kind == "p"}
            if len(bodies) > 1:
                raise ValueError(f"a group mixes PMOS bodies {sorted(bodies)}")
            start = max([end for end in ends.values() if end is not None] + [0])
            if bodies and body is not None and bodies != {body}:
                if any(well[0] in bodies for well in self.wells):
                    raise ValueError(f"the PMOS devices on {bodies.pop()} are split between two wells")
                start = max(start, ends["p"] + WELL_GAP)
            for kind in ("n", "p"):
                x = start
                for device in (d for d in group if d.kind == kind):
                    if ends[kind] is not None:
                        x = max(x, ends[kind] + ISLAND_GAP)
                    else:
                        x = max(x, PAD_GAP + PAD)
                    if kind == "p" and (not self.wells or self.wells[-1][0] != device.body):
                        self.wells.append([device.body, x - PAD_GAP - PAD, None])
                    self.islands[kind].append(Island(device, x, self.rail_n if kind == "n" else device.body))
                    x += self._width(device)
                    ends[kind] = x
                    if kind == "p":
                        self.wells[-1][2] = x
            if bodies:
                body = next(iter(bodies))
        self.wells = [tuple(well) for well in self.wells]
        if not self.islands["n"] or not self.islands["p"]:
            raise ValueError("two rows need at least one nfet and one pfet")
        self.height_n = max(i.mos.finger for i in self.islands["n"])
        self.height_p = max(i.mos.finger for i in self.islands["p"])

    @staticmethod
    def pitch(device):
        return STRIP + to_nm(device.l)

    def _width(self, device):
        return device.fingers * self.pitch(device) + STRIP

    def width(self):
        ends = [i.x0 + self._width(i.mos) for row in self.islands.values() for i in row]
        return max(ends)

    # pins

    def pins(self, kind):
        """Every pin that runs to the channel of a row: (net, x, kind of pin)."""
        found = []
        for island in self.islands[kind]:
            device = island.mos
            found.append((device.gate, island.x0 - PAD_GAP - PAD // 2, "gate"))
            for index, net in enumerate(device.strips()):
                if net != island.well:
                    found.append((net, self._strip_centre(island, index), "strip"))
        return found

    def _strip_centre(self, island, index):
        return island.x0 + index * self.pitch(island.mos) + STRIP // 2

    def rail_spans(self):
        """x extent of the rail of each net, well by well."""
        spans = {self.rail_n: [(0, self.width())]}
        for body, start, end in self.wells:
            spans.setdefault(body, []).append((start, end))
        return spans

    # vertical plan

    def plan(self, tracks_n, tracks_p):
        """y of every level, bottom to top, for the given numbers of tracks."""
        levels = {}
        y = 0
        levels["channel_n"] = (y, y + tracks_n * TRACK_PITCH)
        y += tracks_n * TRACK_PITCH + CHANNEL_GAP
        levels["bar_n"] = (y, y + PAD)
        y += PAD + BAR_GAP
        levels["diff_n"] = y
        y += self.height_n + DIFF_TO_TAP
        levels["tap_n"] = (y, y + TAP)
        y += TAP + TAP_TO_WELL
        levels["well"] = y
        y += WELL_ENCLOSURE
        levels["tap_p"] = (y, y + TAP)
        y += TAP + DIFF_TO_TAP
        levels["diff_p"] = y
        y += self.height_p + BAR_GAP
        levels["bar_p"] = (y, y + PAD)
        y += PAD + CHANNEL_GAP
        levels["channel_p"] = (y, y + tracks_p * TRACK_PITCH)
        levels["top"] = y + tracks_p * TRACK_PITCH
        return levels

    # routing

    def route(self, extra=None, reserved=()):
        """Tracks and trunks of every net.

        extra maps a net to additional places it must reach: ("n" or "p", x) on
        a channel track, or ("rail", net) for a rail of another net. No trunk is
        placed near an x in reserved.
        """
        extra = extra or {}
        pins = {"n": self.pins("n"), "p": self.pins("p")}
        spans = self.rail_spans()
        needs = {}
        for kind in ("n", "p"):
            for net, x, _ in pins[kind]:
                needs.setdefault(net, {"n": [], "p": [], "rails": set()})[kind].append(x)
        for net, places in extra.items():
            entry = needs.setdefault(net, {"n": [], "p": [], "rails": set()})
            for place in places:
                if place[0] in ("n", "p"):
                    entry[place[0]].append(place[1])
                elif place[0] == "rail":
                    entry["rails"].add(place[1])
                else:
                    raise ValueError(f"{net}: unknown place {place!r}")
        for net, entry in needs.items():
            if net in spans and (entry["n"] or entry["p"]):
                entry["rails"].add(net)

        # a trunk joins a net that meets more than one of: channel n, channel p, its rails
        trunks = {}
        taken = []
        for net in sorted(needs, key=lambda n: self._median(needs[n]) or 0):
            entry = needs[net]
            places = (1 if entry["n"] else 0) + (1 if entry["p"] else 0) + len(entry["rails"])
            if places < 2:
                continue
            window = self._window(entry, spans)
            trunks[net] = self._slot(self._median(entry), window, taken, entry["n"] + entry["p"], reserved, net)
            taken.append(trunks[net])
            for kind in ("n", "p"):
                if entry[kind]:
                    entry[kind].append(trunks[net])

        tracks = {}
        for kind in ("n", "p"):
            spans_kind = []
            for net, entry in needs.items():
                if entry[kind]:
                    low, high = min(entry[kind]), max(entry[kind])
                    spans_kind.append((low - TRACK_END - VIA2 // 2, high + TRACK_END + VIA2 // 2, net))
            tracks[kind] = _pack(spans_kind)
        return needs, trunks, tracks

    @staticmethod
    def _median(entry):
        xs = sorted(entry["n"] + entry["p"])
        return xs[len(xs) // 2] if xs else None

    def _window(self, entry, spans):
        low, high = -10 ** 9, 10 ** 9
        for rail in entry["rails"]:
            pieces = spans[rail]
            # the trunk lands on the first piece of the rail
            start, end = pieces[0]
            low, high = max(low, start + LANDING), min(high, end - LANDING)
        if low > high:
            raise ValueError(f"no room to land a trunk on the rails {sorted(entry['rails'])}")
        return low, high

    def _slot(self, want, window, taken, vias, reserved, net):
        low, high = window
        if want is None:
            want = (low + high) // 2 if high < 10 ** 9 else low
        want = min(max(want, low), high)
        for step in range(0, 20000):
            for candidate in (want + step * 5, want - step * 5):
                candidate = candidate // 5 * 5
                # a via2 must not sit on a via1 of the same track
                if (low <= candidate <= high and all(abs(candidate - x) >= TRUNK_PITCH for x in taken)
                        and all(abs(candidate - x) >= VIA_CLEAR for x in vias)
                        and all(abs(candidate - x) >= RESERVED_CLEAR for x in reserved)):
                    return candidate
        raise ValueError(f"no free trunk position for net {net}")

    # drawing

    def draw(self, layout, extra=None, ports=(), reserved=()):
        """Paint both rows with their routing and label the ports; returns the vertical plan."""
        needs, trunks, tracks = self.route(extra, reserved)
        levels = self.plan(_count(tracks["n"]), _count(tracks["p"]))
        self.levels = levels
        self.trunks = trunks
        self.tracks = tracks
        track_y = {kind: self._track_levels(kind, levels) for kind in ("n", "p")}
        self.track_y = track_y

        for island in self.islands["n"]:
            self._device(layout, island, levels, "n", track_y["n"])
        for island in self.islands["p"]:
            self._device(layout, island, levels, "p", track_y["p"])
        self._taps(layout, levels)
        self._tracks(layout, tracks, track_y)
        self._trunks(layout, needs, trunks, levels, track_y)

        # each port is labelled once, on a track of its net or else on its rail
        places = {}
        for kind in ("n", "p"):
            for net, (x0, x1), level in tracks[kind]:
                y = track_y[kind][level]
                places.setdefault(net, ("m2", x0, y - TRACK // 2, x1, y + TRACK // 2))
        for net, x0, x1, y0, y1 in self.rail_rects(levels):
            places.setdefault(net, ("m1", x0, y0, x1, y1))
        missing = [net for net in ports if net not in places]
        if missing:
            raise ValueError(f"ports with no metal to label: {', '.join(missing)}")
        for net in ports:
            layer, *box = places[net]
            layout.label(net, layer, *box)
        return levels

    def _track_levels(self, kind, levels):
        """Centre y of every track level, level 0 next to the row."""
        low, high = levels["channel_" + kind]
        count = (high - low) // TRACK_PITCH
        if kind == "n":
            return [high - TRACK_PITCH // 2 - index * TRACK_PITCH for index in range(count)]
        return [low + TRACK_PITCH // 2 + index * TRACK_PITCH for index in range(count)]

    def rail_rects(self, levels):
        rects = []
        low, high = levels["tap_n"]
        rects.append((self.rail_n, 0, self.width(), low, high))
        low, high = levels["tap_p"]
        for body, start, end in self.wells:
            rects.append((body, start, end, low, high))
        return rects

    def _device(self, layout, island, levels, kind, track_y):
        device = island.mos
        diff, contact = ("ndiff", "ndc") if kind == "n" else ("pdiff", "pdc")
        length = to_nm(device.l)
        pitch = self.pitch(device)
        height = device.finger
        x0 = island.x0
        x1 = x0 + self._width(device)
        if kind == "n":
            y0 = levels["diff_n"]
            y1 = y0 + height
            bar = levels["bar_n"]
            rail = levels["tap_n"]
        else:
            y1 = levels["diff_p"] + height
            y0 = levels["diff_p"]
            bar = levels["bar_p"]
            rail = levels["tap_p"]
        layout.paint(diff, x0, y0, x1, y1)

        # gates joined by a poly bar on the channel side, contacted left of the diffusion
        pad_x0 = x0 - PAD_GAP - PAD
        for finger in range(device.fingers):
            gx = x0 + STRIP + finger * pitch
            if kind == "n":
                layout.paint("poly", gx, bar[0], gx + length, y1 + POLY_ENDCAP)
            else:
                layout.paint("poly", gx, y0 - POLY_ENDCAP, gx + length, bar[1])
        last = x0 + STRIP + (device.fingers - 1) * pitch + length
        layout.paint("poly", pad_x0, bar[0], last, bar[1])
        middle = (bar[0] + bar[1]) // 2
        cx = pad_x0 + PAD // 2
        half = CONTACT // 2
        layout.paint("pc", cx - half, middle - half, cx + half, middle + half)
        layout.paint("li", pad_x0, middle - half, pad_x0 + PAD, middle + half)
        layout.paint("mcon", cx - half, middle - half, cx + half, middle + half)
        layout.paint("m1", pad_x0, bar[0], pad_x0 + PAD, bar[1])
        level = self.level_of(kind, device.gate, cx)
        self._stub(layout, kind, cx, bar, track_y[level], M1_STRIP)

        # source and drain strips to the rail or to the channel
        for index, net in enumerate(device.strips()):
            cx = self._strip_centre(island, index)
            layout.paint(contact, cx - half, y0 + DIFF_CONTACT_ENCLOSURE, cx + half, y1 - DIFF_CONTACT_ENCLOSURE)
            layout.paint("mcon", cx - half, y0 + DIFF_CONTACT_ENCLOSURE, cx + half, y1 - DIFF_CONTACT_ENCLOSURE)
            li_low = y0 + DIFF_CONTACT_ENCLOSURE - LI_CONTACT_ENCLOSURE
            li_high = y1 - DIFF_CONTACT_ENCLOSURE + LI_CONTACT_ENCLOSURE
            m_half = M1_STRIP // 2
            if net == island.well:
                if kind == "n":
                    layout.paint("li", cx - half, li_low, cx + half, rail[0] + TAP_LI_INSET)
                    layout.paint("m1", cx - m_half, y0, cx + m_half, rail[0])
                else:
                    layout.paint("li", cx - half, rail[1] - TAP_LI_INSET, cx + half, li_high)
                    layout.paint("m1", cx - m_half, rail[1], cx + m_half, y1)
            else:
                layout.paint("li", cx - half, li_low, cx + half, li_high)
                level = self.level_of(kind, net, cx)
                self._stub(layout, kind, cx, (y0, y1), track_y[level], M1_STRIP)

    def level_of(self, kind, net, x):
        """Track level of a net in a channel at x."""
        for name, (x0, x1), level in self.tracks[kind]:
            if name == net and x0 <= x <= x1:
                return level
        raise ValueError(f"no track of {net} reaches x = {x} in channel {kind}")

    @staticmethod
    def _stub(layout, kind, x, span, y, width):
        """met1 from a row feature (span in y) to the track at y, with its via."""
        half = width // 2
        if kind == "n":
            layout.paint("m1", x - half, y - TRACK // 2 - STUB_END, x + half, span[1])
        else:
            layout.paint("m1", x - half, span[0], x + half, y + TRACK // 2 + STUB_END)
        v = VIA1 // 2
        layout.paint("via1", x - v, y - v, x + v, y + v)

    def _taps(self, layout, levels):
        low, high = levels["tap_n"]
        self._tap(layout, "psd", "psc", 0, self.width(), low, high)
        low, high = levels["tap_p"]
        top = levels["bar_p"][1] + WELL_ENCLOSURE
        for body, start, end in self.wells:
            self._tap(layout, "nsd", "nsc", start, end, low, high)
            layout.paint("nwell", start - WELL_ENCLOSURE, levels["well"],
                         end + WELL_ENCLOSURE, top)

    @staticmethod
    def _tap(layout, tap, contact, x0, x1, y0, y1):
        layout.paint(tap, x0, y0, x1, y1)
        layout.paint("li", x0 + TAP_LI_INSET, y0 + TAP_LI_INSET, x1 - TAP_LI_INSET, y1 - TAP_LI_INSET)
        for layer in (contact, "mcon"):
            layout.paint(layer, x0 + TAP_CONTACT_INSET, y0 + TAP_CONTACT_INSET, x1 - TAP_CONTACT_INSET,
                         y1 - TAP_CONTACT_INSET)
        layout.paint("m1", x0, y0, x1, y1)

    def _tracks(self, layout, tracks, track_y):
        for kind in ("n", "p"):
            for net, (x0, x1), level in tracks[kind]:
                y = track_y[kind][level]
                layout.paint("m2", x0, y - TRACK // 2, x1, y + TRACK // 2)

    def _trunks(self, layout, needs, trunks, levels, track_y):
        for net, x in trunks.items():
            entry = needs[net]
            ys = []
            for kind in ("n", "p"):
                if entry[kind]:
                    y = track_y[kind][self.level_of(kind, net, x)]
                    ys.append(y)
                    _via(layout, "via2", x, y, VIA2)
            for rail in entry["rails"]:
                x0, x1, y0, y1 = _first_rail(self.rail_rects(levels), rail)
                y = (y0 + y1) // 2
                ys.append(y)
                _via(layout, "via2", x, y, VIA2)
                layout.paint("m2", x - VIA2 // 2 - LANDING_END, y - TRACK // 2, x + LANDING - TRACK // 2,
                             y + TRACK // 2)
                _via(layout, "via1", x + LANDING - TRACK, y, VIA1)
            half = TRUNK // 2
            layout.paint("m3", x - half, min(ys) - TRUNK_END, x + half, max(ys) + TRUNK_END)

    # schematic

    def subckt(self, name, ports):
        circuit = Subckt(name, list(ports))
        for device in self.devices:
            circuit.mos(device.name, MODELS[device.kind], device.drain, device.gate, device.source, device.body,
                        device.finger / 1000, device.l, m=device.fingers)
        return circuit


def _first_rail(rects, net):
    for name, x0, x1, y0, y1 in rects:
        if name == net:
            return x0, x1, y0, y1
    raise ValueError(f"no rail for net {net}")


def _via(layout, layer, x, y, size):
    half = size // 2
    layout.paint(layer, x - half, y - half, x + half, y + half)


def _pack(spans):
    """Left-edge packing of (x0, x1, net) spans into levels: [(net, (x0, x1), level)]."""
    levels = []
    placed = []
    for x0, x1, net in sorted(spans):
        for index, end in enumerate(levels):
            if x0 > end + TRACK_END:
                levels[index] = x1
                placed.append((net, (x0, x1), index))
                break
        else:
            levels.append(x1)
            placed.append((net, (x0, x1), len(levels) - 1))
    return placed


def _count(placed):
    return max([level for _, _, level in placed] + [-1]) + 1
