"""Interdigitated differential pair of nfet_01v8 with dummies and a guard ring."""

from dataclasses import dataclass

from kadcell.guard_ring import GuardRing
from kadcell.layout import Layout, to_nm, up_nm
from kadcell.spice import Subckt

MODEL = "sky130_fd_pr__nfet_01v8"

CONTACT = 170
DIFF_CONTACT_ENCLOSURE = 60
LI_CONTACT_ENCLOSURE = 80
POLY_ENDCAP = 130
POLY_SPACE = 210
POLY_CONTACT_ENCLOSURE = 80
STRIP_MIN = 290
PAD_TO_DIFF = 250
M1_STRIP = 260
M1_BAR_MARGIN = 50
VIA1 = 260
M2_SPACE = 280
BUS_MAX = 2000
RING_CLEARANCE = 400


@dataclass
class InputPair:
    """NMOS pair in ABBA order on a common gate pitch.

    Sizes are per side in um. Each unit of the pattern is two fingers on one
    drain strip, so the fingers of a side must be a multiple of four.
    """

    name: str
    w: float = 96.0
    l: float = 0.5
    fingers: int = 16
    dummies: int = 1
    ring_width: float = 0.41

    def __post_init__(self):
        if self.fingers <= 0 or self.fingers % 4:
            raise ValueError(f"{self.name}: fingers per side ({self.fingers}) must be a positive multiple of 4")
        if self.dummies < 0:
            raise ValueError(f"{self.name}: dummies ({self.dummies}) cannot be negative")
        if to_nm(self.l) < 150:
            raise ValueError(f"{self.name}: L = {self.l} um is below the 0.15 um minimum")
        finger_nm = to_nm(self.w) / self.fingers
        if finger_nm != int(finger_nm) or int(finger_nm) % 5:
            raise ValueError(f"{self.name}: W = {self.w} um does not split into {self.fingers} fingers on the 5 nm grid")
        if finger_nm < 420:
            raise ValueError(f"{self.name}: finger width {finger_nm / 1000} um is below 0.42 um")

    @property
    def finger_width(self):
        return to_nm(self.w) // self.fingers

    def gate_nets(self):
        """Net of every gate from left to right: 'A', 'B' or 'dummy'."""
        units = ("A", "B", "B", "A") * (self.fingers // 4)
        pair = [side for side in units for _ in range(2)]
        return ["dummy"] * self.dummies + pair + ["dummy"] * self.dummies

    def strip_nets(self):
        """Net of every source/drain strip from left to right."""
        nets = ["vss"] * self.dummies + ["s"]
        pair = self.gate_nets()[self.dummies:-self.dummies or None]
        for unit in range(len(pair) // 2):
            nets += ["da" if pair[2 * unit] == "A" else "db", "s"]
        return nets + ["vss"] * self.dummies

    def pitch(self):
        length = to_nm(self.l)
        pad = max(length, CONTACT + 2 * POLY_CONTACT_ENCLOSURE)
        strip = max(STRIP_MIN, up_nm((POLY_SPACE + (pad - length) / 2) / 1000))
        return length, strip

    def layout(self):
        layout = Layout(self.name)
        length, strip = self.pitch()
        pitch = length + strip
        height = self.finger_width
        gates = self.gate_nets()
        strips = self.strip_nets()
        width = len(gates) * pitch + strip

        layout.paint("ndiff", 0, 0, width, height)

        # source and drain strips
        for index, net in enumerate(strips):
            x0 = index * pitch + (strip - CONTACT) // 2
            x1 = x0 + CONTACT
            layout.paint("ndc", x0, DIFF_CONTACT_ENCLOSURE, x1, height - DIFF_CONTACT_ENCLOSURE)
            bottom = -LI_CONTACT_ENCLOSURE + DIFF_CONTACT_ENCLOSURE
            top = height - bottom
            if net == "vss":
                bottom = -PAD_TO_DIFF - CONTACT
            layout.paint("li", x0, bottom, x1, top)
            if net != "vss":
                layout.paint("mcon", x0, DIFF_CONTACT_ENCLOSURE, x1, height - DIFF_CONTACT_ENCLOSURE)
                centre = (x0 + x1) // 2
                layout.paint("m1", centre - M1_STRIP // 2, 0, centre + M1_STRIP // 2, height)

        # gates, A contacted above the diffusion, B and dummies below
        pad_width = max(length, CONTACT + 2 * POLY_CONTACT_ENCLOSURE)
        contact_low = height + PAD_TO_DIFF
        contact_high = contact_low + CONTACT
        runs = []
        for index, net in enumerate(gates):
            x0 = strip + index * pitch
            up = net == "A"
            if up:
                layout.paint("poly", x0, -POLY_ENDCAP, x0 + length, contact_high + POLY_CONTACT_ENCLOSURE)
            else:
                layout.paint("poly", x0, -(contact_high - height) - POLY_CONTACT_ENCLOSURE, x0 + length,
                             height + POLY_ENDCAP)
            centre = x0 + length // 2
            if runs and runs[-1][0] == net and runs[-1][2] == index - 1:
                runs[-1][2] = index
                runs[-1][3].append(centre)
            else:
                runs.append([net, index, index, [centre]])

        bars = {"A": [], "B": [], "dummy": []}
        for net, first, last, centres in runs:
            up = net == "A"
            low, high = (contact_low, contact_high) if up else (height - contact_high, height - contact_low)
            left = centres[0] - pad_width // 2
            right = centres[-1] + pad_width // 2
            layout.paint("poly", left, low - POLY_CONTACT_ENCLOSURE, right, high + POLY_CONTACT_ENCLOSURE)
            for centre in centres:
                layout.paint("pc", centre - CONTACT // 2, low, centre + CONTACT // 2, high)
                if net != "dummy":
                    layout.paint("mcon", centre - CONTACT // 2, low, centre + CONTACT // 2, high)
            bars[net].append((centres[0] - CONTACT // 2 - LI_CONTACT_ENCLOSURE,
                              centres[-1] + CONTACT // 2 + LI_CONTACT_ENCLOSURE, low, high))

        for net, port in (("A", "ga"), ("B", "gb")):
            left = min(bar[0] for bar in bars[net])
            right = max(bar[1] for bar in bars[net])
            low, high = bars[net][0][2], bars[net][0][3]
            layout.paint("li", left, low, right, high)
            layout.paint("m1", left, low - M1_BAR_MARGIN, right, high + M1_BAR_MARGIN)
            layout.label(port, "m1", left, low - M1_BAR_MARGIN, right, high + M1_BAR_MARGIN)

        # drain and source buses in met2 across the fingers
        bus = min(BUS_MAX, (height - 2 * M2_SPACE) // 3 // 5 * 5)
        if bus < VIA1:
            raise ValueError(f"{self.name}: fingers of {height / 1000} um leave no room for three met2 buses")
        gap = (height - 3 * bus) // 2 // 5 * 5
        levels = {"da": height - bus, "s": bus + gap, "db": 0}
        first_x = (self.dummies * pitch) + (strip - M1_STRIP) // 2
        last_x = (len(strips) - 1 - self.dummies) * pitch + (strip + M1_STRIP) // 2
        for net, y0 in levels.items():
            layout.paint("m2", first_x, y0, last_x, y0 + bus)
            layout.label(net, "m2", first_x, y0, last_x, y0 + bus)
        for index, net in enumerate(strips):
            if net == "vss":
                continue
            centre = index * pitch + strip // 2
            y0 = levels[net] + (bus - VIA1) // 2
            layout.paint("via1", centre - VIA1 // 2, y0, centre + VIA1 // 2, y0 + VIA1)

        # guard ring, with the dummy bars run out to its li
        inner = layout.bbox()
        inner = (inner[0] - RING_CLEARANCE, inner[1] - RING_CLEARANCE,
                 inner[2] + RING_CLEARANCE, inner[3] + RING_CLEARANCE)
        ring = GuardRing("p", "vss", self.ring_width)
        outer = ring.draw(layout, inner)
        ring_inset = (up_nm(self.ring_width) - CONTACT) // 2 - LI_CONTACT_ENCLOSURE
        for left, right, low, high in bars["dummy"]:
            if right < width // 2:
                layout.paint("li", outer[0] + ring_inset, low, right, high)
            else:
                layout.paint("li", left, low, outer[2] - ring_inset, high)
        return layout

    def schematic(self):
        circuit = Subckt(self.name, ["da", "db", "ga", "gb", "s", "vss"])
        finger = self.finger_width / 1000
        circuit.mos("A", MODEL, "da", "ga", "s", "vss", finger, self.l, m=self.fingers)
        circuit.mos("B", MODEL, "db", "gb", "s", "vss", finger, self.l, m=self.fingers)
        if self.dummies:
            # inner dummies sit between two tied strips, so only the outer ones touch the source
            circuit.mos("DS", MODEL, "vss", "vss", "s", "vss", finger, self.l, m=2)
            if self.dummies > 1:
                circuit.mos("DT", MODEL, "vss", "vss", "vss", "vss", finger, self.l, m=2 * (self.dummies - 1))
        return circuit
