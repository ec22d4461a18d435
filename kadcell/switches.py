"""Bootstrapped NMOS switch and the bottom-plate switch of one DAC group."""

import math
from dataclasses import dataclass, field

from kadcell.layout import Layout, to_nm
from kadcell.mos_rows import MAX_FINGER, MIN_FINGER, TRACK, TRUNK, TRUNK_PITCH, VIA1, VIA2, VIA3, Mos, TwoRows

MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_MIN = 2000
MIM_MAX = 30000
PLATE = 140
CAP_CONTACT_INSET = 80
CAP_TO_METAL3 = 1500
STACK_PAD = 500
TAB = 600

# switch widths per pF of the capacitance they serve, set from the ss_cold on-resistance
INPUT_PER_PF = 8.0
REFERENCE_N_PER_PF = 17.0
REFERENCE_P_PER_PF = 75.0

# widths in um at drive 1; the input device is the only one longer than 0.15 um
SIZES = {
    "inv1n": 2.0, "inv1p": 4.0, "inv2n": 2.0, "inv2p": 4.0, "inv3n": 2.0, "inv3p": 4.0,
    "inv4n": 2.0, "inv4p": 4.0, "inv5n": 1.0, "inv5p": 2.0,
    "holdna": 2.0, "holdnb": 2.0, "holdpa": 1.0, "holdpb": 1.0,
    "adownna": 2.0, "adownnb": 2.0, "adownpa": 0.84, "adownpb": 1.0,
    "discharge": 2.0, "protect": 2.0, "release": 2.0, "ground": 9.0, "start": 0.42, "follow": 1.0,
    "charge": 2.0, "connect": 4.0, "input": 0.84,
    "inv6n": 2.0, "inv6p": 4.0, "inv7n": 2.0, "inv7p": 4.0,
    "ngatena": 1.0, "ngatenb": 1.0, "ngatepa": 1.68, "ngatepb": 1.68,
    "pgatena": 2.0, "pgatenb": 2.0, "pgatepa": 2.0, "pgatepb": 2.0,
}
LENGTHS = {"input": 0.5}

# the clock chain keeps its size at any drive; what it drives grows with the switch
CHAIN = {"inv1n", "inv1p", "inv2n", "inv2p", "inv3n", "inv3p", "inv4n", "inv4p", "inv6n", "inv6p",
         "inv7n", "inv7p"}
CHAIN_NETS = {"phib", "phid", "phie", "phif", "phi2b", "phi2d"}

# side in um of the MOS capacitors on each logic net; the first inverters of a clock see its own edge
LOADS = {"phib": 2.5, "phi2b": 2.5, "phid": 2.2, "phie": 2.2, "phif": 2.2, "phi2d": 2.2}
LOAD = 1.0
MIN_CAP = 0.5


def _grid(value):
    return 5 * round(value * 200) / 1000


def _width(value):
    """A width in um on the 5 nm grid, at least the least finger."""
    nm = max(MIN_FINGER, 5 * round(value * 200))
    return nm / 1000


def _split(width):
    """The fewest fingers that keep each finger within the largest finger and on the grid."""
    nm = to_nm(width)
    count = max(1, -(-nm // MAX_FINGER))
    while nm % (5 * count):
        count += 1
    return count


def _positive(owner, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ValueError(f"{owner}: {name} ({value!r}) must be a positive number")


def _on_grid(owner, name, value):
    _positive(owner, name, value)
    nm = value * 1000
    if abs(nm - round(nm)) > 1e-6 or round(nm) % 5:
        raise ValueError(f"{owner}: {name} = {value} um is off the 5 nm grid")


class Parts:
    """Devices named after SIZES, scaled by drive, with load capacitors from LOADS."""

    def __init__(self, drive=1.0, sizes=None, loads=None):
        self.drive = drive
        self.sizes = dict(SIZES, **(sizes or {}))
        self.loads = dict(LOADS, **(loads or {}))

    def mos(self, name, kind, drain, gate, source, body):
        if name not in self.sizes:
            raise ValueError(f"no size for device {name}")
        scale = 1.0 if name == "input" or name in CHAIN else self.drive
        width = _width(self.sizes[name] * scale)
        return Mos(name, kind, drain, gate, source, body, width, LENGTHS.get(name, 0.15), _split(width))

    def switch(self, name, drain, gate, source, width, length):
        width = _width(width)
        return Mos(name, "n", drain, gate, source, "vss", width, length, _split(width))

    def load(self, net):
        # an NMOS and a PMOS capacitor hold the net against Miller overshoot at either level; their area
        # follows the drive, so the logic keeps its speed
        side = _grid(max(MIN_CAP, self.loads.get(net, LOAD) * (1.0 if net in CHAIN_NETS else math.sqrt(self.drive))))
        return [Mos(f"capn_{net}", "n", "vss", net, "vss", "vss", side, side, _split(side)),
                Mos(f"capp_{net}", "p", "vdd", net, "vdd", "vdd", side, side, _split(side))]

    def inverter(self, number, source, net):
        return [self.mos(f"inv{number}n", "n", net, source, "vss", "vss"),
                self.mos(f"inv{number}p", "p", net, source, "vdd", "vdd")] + self.load(net)

    def nand(self, name, rail_input, output_input, net):
        """nand of two inputs; the input that turns off first sits at the rail, so the stack node never floats
        below it."""
        middle = f"{name}mid"
        return [self.mos(f"{name}nb", "n", middle, rail_input, "vss", "vss"),
                self.mos(f"{name}na", "n", net, output_input, middle, "vss"),
                self.mos(f"{name}pa", "p", net, rail_input, "vdd", "vdd"),
                self.mos(f"{name}pb", "p", net, output_input, "vdd", "vdd")]


def bootstrap_groups(parts, vin, outputs, phi, switch_w, switch_l, before=(), between=()):
    """Device groups of a bootstrapped NMOS switch from vin to each output, on while phi is high.

    The clock logic comes first, then the groups given in between, then the
    devices that move the gate and the bottom plate. The last group holds the
    switches and the PMOS devices whose well is the top plate of the boost
    capacitor, which sits between the nets top and bottom.
    """
    p = parts
    logic = [
        p.inverter(1, phi, "phib"),
        # adown rises as phi falls and falls four stages after phi rises
        p.nand("adown", phi, "phif", "adown") + p.load("adown"),
        p.inverter(2, "phib", "phid"), p.inverter(3, "phid", "phie"), p.inverter(4, "phie", "phif"),
        # hold rises two stages after phi rises and falls four stages after phi falls
        p.nand("hold", "phib", "phie", "hold") + p.load("hold"),
        p.inverter(5, "hold", "gdown"),
    ]
    core = [
        [p.mos("discharge", "n", "mid", "gdown", "vss", "vss"), p.mos("protect", "n", "gate", "vdd", "mid", "vss"),
         p.mos("release", "p", "pgate", "hold", "vdd", "vdd")],
        [p.mos("ground", "n", "bottom", "adown", "vss", "vss"), p.mos("start", "n", "pgate", "phid", "bottom", "vss"),
         p.mos("follow", "n", "pgate", "gate", "bottom", "vss")],
    ]
    last = [p.mos("input", "n", "bottom", "gate", vin, "vss")]
    for index, output in enumerate(outputs):
        name = "switch" if len(outputs) == 1 else f"switch{index}"
        last.append(p.switch(name, vin, "gate", output, switch_w, switch_l))
    last += [p.mos("charge", "p", "top", "gate", "vdd", "top"), p.mos("connect", "p", "gate", "pgate", "top", "top")]
    return list(before) + logic + list(between) + core + [last]


class SwitchCell:
    """Two transistor rows with the boost capacitor at their right."""

    def groups(self):
        raise NotImplementedError

    def rows(self):
        return TwoRows(self.groups())

    def devices(self):
        return [device for group in self.groups() for device in group]

    def layout(self):
        layout = Layout(self.name)
        rows = self.rows()
        side = to_nm(self.boost)

        # the top plate reaches the rail of its well through a via stack at the right end of the well
        well = [entry for entry in rows.wells if entry[0] == "top"]
        stack_x = well[0][2] - STACK_PAD
        cap_x0 = max(rows.width(), stack_x + STACK_PAD) + CAP_TO_METAL3 + TRUNK_PITCH
        tab_x = cap_x0 + side // 2
        levels = rows.draw(layout, {"bottom": [("n", tab_x)]}, self.ports, reserved=[stack_x])
        if max(list(rows.trunks.values()) + [0]) + TRUNK // 2 + CAP_TO_METAL3 > cap_x0 - PLATE:
            raise ValueError(f"{self.name}: a trunk comes too close to the boost capacitor")
        cap_y0 = levels["bar_n"][0]
        _capacitor(layout, cap_x0, cap_y0, side)

        # bottom plate: a met3 tab from the plate down to the track of the bottom net
        track_y = rows.track_y["n"][rows.level_of("n", "bottom", tab_x)]
        layout.paint("m3", tab_x - TAB // 2, track_y - TRACK // 2, tab_x + TAB // 2, cap_y0 - PLATE)
        _square(layout, "via2", tab_x, track_y, VIA2)

        # top plate: via stack on the well rail, then met4 over to the plate
        rail = [r for r in rows.rail_rects(levels) if r[0] == "top"][0]
        y = (rail[3] + rail[4]) // 2
        half = STACK_PAD // 2
        _square(layout, "via1", stack_x - 200, y, VIA1)
        layout.paint("m2", stack_x - 200 - half, y - TRACK // 2, stack_x + half, y + TRACK // 2)
        _square(layout, "via2", stack_x + 60, y, VIA2)
        layout.paint("m3", stack_x - half + 60, y - half, stack_x + half + 60, y + half)
        _square(layout, "via3", stack_x + 60, y, VIA3)
        # met4 rises beside the stack to a height inside the plate, then runs into it
        join = min(max(y, cap_y0 + half), cap_y0 + side - half)
        layout.paint("m4", stack_x + 60 - half, min(y, join) - half, stack_x + 60 + half, max(y, join) + half)
        layout.paint("m4", stack_x + 60 - half, join - half, cap_x0 + side // 2, join + half)
        return layout

    def schematic(self):
        circuit = self.rows().subckt(self.name, self.ports)
        circuit.mim("cap", MIM, "top", "bottom", self.boost, self.boost)
        return circuit

    def _check(self):
        _positive(self.name, "drive", self.drive)
        _positive(self.name, "boost", self.boost)
        nm = self.boost * 1000
        if abs(nm - round(nm)) > 1e-6 or round(nm) % 5:
            raise ValueError(f"{self.name}: boost capacitor side {self.boost} um is off the 5 nm grid")
        if not MIM_MIN <= round(nm) <= MIM_MAX:
            raise ValueError(f"{self.name}: boost capacitor side {self.boost} um is outside the kit's "
                             "2 um to 30 um")
        for table in (self.sizes, self.loads):
            for name, value in table.items():
                _positive(self.name, name, value)
        unknown = sorted(set(self.sizes) - set(SIZES))
        if unknown:
            raise ValueError(f"{self.name}: no device named {', '.join(unknown)}")
        try:
            self.rows()
        except ValueError as error:
            raise ValueError(f"{self.name}: {error}") from None

    def parts(self):
        return Parts(self.drive, self.sizes, self.loads)


def _capacitor(layout, x0, y0, side):
    layout.paint("m3", x0 - PLATE, y0 - PLATE, x0 + side + PLATE, y0 + side + PLATE)
    layout.paint("mimcap", x0, y0, x0 + side, y0 + side)
    layout.paint("mimcc", x0 + CAP_CONTACT_INSET, y0 + CAP_CONTACT_INSET, x0 + side - CAP_CONTACT_INSET,
                 y0 + side - CAP_CONTACT_INSET)
    layout.paint("m4", x0, y0, x0 + side, y0 + side)


def _square(layout, layer, x, y, size):
    half = size // 2
    layout.paint(layer, x - half, y - half, x + half, y + half)


@dataclass
class BootstrapSwitch(SwitchCell):
    """NMOS switch from vin to out whose gate is held one supply above vin while phi is high.

    w and l give the switch in um and boost the side in um of the square MiM
    boost capacitor. drive scales the clock logic and the devices that move
    the gate; sizes and loads override entries of SIZES and LOADS.
    """

    name: str
    w: float = 4.0
    l: float = 0.15
    boost: float = 10.0
    drive: float = 1.0
    sizes: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)

    ports = ("vin", "out", "phi", "vdd", "vss")

    def __post_init__(self):
        _on_grid(self.name, "w", self.w)
        _positive(self.name, "l", self.l)
        self._check()

    def groups(self):
        return bootstrap_groups(self.parts(), "vin", ["out"], "phi", self.w, self.l)


@dataclass
class BottomPlateSwitch(SwitchCell):
    """Switches of the bottom plate of one DAC group.

    In phase 1 the bootstrapped input switch joins vin to the plate bp. In
    phase 2 the plate goes to vrefp when d is 1 and to vrefn when d is 0. The
    switch widths follow the group capacitance (pF) unless given in um. With
    fixed=True the cell serves the fixed group: the input switch drives two
    half plates, bpp to vrefp and bpn to vrefn, and there is no d.
    """

    name: str
    group: float = 0.6
    input_w: float = None
    reference_n: float = None
    reference_p: float = None
    boost: float = 10.0
    drive: float = 1.0
    fixed: bool = False
    sizes: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)

    def __post_init__(self):
        _positive(self.name, "group", self.group)
        for name in ("input_w", "reference_n", "reference_p"):
            if getattr(self, name) is not None:
                _on_grid(self.name, name, getattr(self, name))
        self._check()

    @property
    def ports(self):
        if self.fixed:
            return ("vin", "bpp", "bpn", "vrefp", "vrefn", "phi1", "phi2", "vdd", "vss")
        return ("vin", "bp", "vrefp", "vrefn", "d", "phi1", "phi2", "vdd", "vss")

    def switch_widths(self):
        """Widths in um of each input switch and of the NMOS and PMOS reference switches."""
        share = self.group / 2 if self.fixed else self.group
        return (_width(self.input_w if self.input_w is not None else INPUT_PER_PF * share),
                _width(self.reference_n if self.reference_n is not None else REFERENCE_N_PER_PF * share),
                _width(self.reference_p if self.reference_p is not None else REFERENCE_P_PER_PF * share))

    def groups(self):
        input_w, reference_n, reference_p = self.switch_widths()
        p = self.parts()
        plates = ["bpp", "bpn"] if self.fixed else ["bp"]
        phase2 = [p.inverter(6, "phi2", "phi2b")]
        if self.fixed:
            # the PMOS half turns on with phi2b, the NMOS half with phi2 inverted once more
            phase2 += [p.inverter(7, "phi2b", "ngate"),
                       [p.switch("refn", "bpn", "ngate", "vrefn", reference_n, 0.15),
                        Mos("refp", "p", "bpp", "phi2b", "vrefp", "vdd", reference_p, 0.15, _split(reference_p))]]
        else:
            # ngate = nor(phi2b, d) and pref = nand(phi2d, d); d settles before phi2 rises, and it sits at
            # the rail of both stacks so that no stack node floats beyond a rail while d is held
            phase2 += [p.inverter(7, "phi2b", "phi2d"),
                       [p.mos("ngatena", "n", "ngate", "phi2b", "vss", "vss"),
                        p.mos("ngatenb", "n", "ngate", "d", "vss", "vss"),
                        p.mos("ngatepa", "p", "ngatemid", "d", "vdd", "vdd"),
                        p.mos("ngatepb", "p", "ngate", "phi2b", "ngatemid", "vdd")],
                       p.nand("pgate", "d", "phi2d", "pref"),
                       [p.switch("refn", "bp", "ngate", "vrefn", reference_n, 0.15),
                        Mos("refp", "p", "bp", "pref", "vrefp", "vdd", reference_p, 0.15, _split(reference_p))]]
        # the phase 2 logic comes first and the reference switches sit before the gate devices, so that
        # neither the phase 2 nets nor the plate run along the nets of the boost logic
        return bootstrap_groups(p, "vin", plates, "phi1", input_w, 0.15, phase2[:-1], phase2[-1:])
