"""Closed tap rings: p+ in the substrate or n+ in an n-well."""

from dataclasses import dataclass

from kadcell.layout import Layout, to_nm, up_nm
from kadcell.spice import Subckt

CONTACT = 170
TAP_CONTACT_ENCLOSURE = 120
LI_CONTACT_ENCLOSURE = 80
WELL_TAP_ENCLOSURE = 180

TYPES = {
    "p": {"tap": "psd", "contact": "psc", "well": None},
    "n": {"tap": "nsd", "contact": "nsc", "well": "nwell"},
}

# the device that each ring type encloses: diffusion, its contact and the model
DEVICES = {
    "p": ("ndiff", "ndc", "sky130_fd_pr__nfet_01v8"),
    "n": ("pdiff", "pdc", "sky130_fd_pr__pfet_01v8"),
}


@dataclass
class GuardRing:
    """A ring of tap around a box, contacted on all four sides and strapped in met1."""

    kind: str = "p"
    net: str = "vss"
    width: float = 0.41

    def __post_init__(self):
        if self.kind not in TYPES:
            raise ValueError(f"guard ring type {self.kind!r} is neither 'p' nor 'n'")
        if to_nm(self.width) < CONTACT + 2 * TAP_CONTACT_ENCLOSURE:
            raise ValueError(f"guard ring width {self.width} um cannot hold a contact")

    def draw(self, layout, inner, label=True):
        """Paint the ring around the inner box (nm) and return its outer box."""
        types = TYPES[self.kind]
        width = up_nm(self.width)
        x0, y0, x1, y1 = inner
        outer = (x0 - width, y0 - width, x1 + width, y1 + width)
        sides = [
            (outer[0], outer[1], outer[2], y0),
            (outer[0], y1, outer[2], outer[3]),
            (outer[0], y0, x0, y1),
            (x1, y0, outer[2], y1),
        ]
        for side in sides:
            layout.paint(types["tap"], *side)

        # contact, li, mcon and met1 run along the centre line of each side
        inset = (width - CONTACT) // 2
        for layer, margin in (("li", inset - LI_CONTACT_ENCLOSURE), (types["contact"], inset),
                              ("mcon", inset), ("m1", 0)):
            cx0, cy0, cx1, cy1 = (outer[0] + margin, outer[1] + margin,
                                  outer[2] - margin, outer[3] - margin)
            band = width - 2 * margin
            layout.paint(layer, cx0, cy0, cx1, cy0 + band)
            layout.paint(layer, cx0, cy1 - band, cx1, cy1)
            layout.paint(layer, cx0, cy0, cx0 + band, cy1)
            layout.paint(layer, cx1 - band, cy0, cx1, cy1)

        if types["well"]:
            layout.paint(types["well"], outer[0] - WELL_TAP_ENCLOSURE, outer[1] - WELL_TAP_ENCLOSURE,
                         outer[2] + WELL_TAP_ENCLOSURE, outer[3] + WELL_TAP_ENCLOSURE)

        if label:
            middle = (y0 + y1) // 10 * 5
            layout.label(self.net, "m1", outer[0], middle - width // 2, x0, middle + width // 2)
        return outer


@dataclass
class GuardRingCell:
    """A guard ring around a box of the given size in um.

    LVS needs a device to compare, so the box holds one transistor of the
    ring's own well type, whose body is tied only through the ring.
    """

    name: str
    inner_width: float = 10.0
    inner_height: float = 5.0
    kind: str = "p"
    net: str = "vss"
    width: float = 0.41

    DEVICE_W = 1000
    DEVICE_L = 150
    STRIP = 290

    def ring(self):
        return GuardRing(self.kind, self.net, self.width)

    def layout(self):
        layout = Layout(self.name)
        inner = (0, 0, to_nm(self.inner_width), to_nm(self.inner_height))
        self.ring().draw(layout, inner)
        self._device(layout, inner)
        return layout

    def _device(self, layout, inner):
        diff, contact, _ = DEVICES[self.kind]
        length, strip, height = self.DEVICE_L, self.STRIP, self.DEVICE_W
        width = 2 * strip + length
        x0 = (inner[0] + inner[2] - width) // 2 // 5 * 5
        y0 = (inner[1] + inner[3] - height) // 2 // 5 * 5
        if x0 - inner[0] < 1000 or y0 - inner[1] < 1000:
            raise ValueError(f"{self.name}: the ring box is too small for its device")
        layout.paint(diff, x0, y0, x0 + width, y0 + height)

        # source left, drain right, each up to a met1 pad
        for net, left in (("s", x0), ("d", x0 + strip + length)):
            cx0 = left + (strip - CONTACT) // 2
            layout.paint("li", cx0, y0 - 20, cx0 + CONTACT, y0 + height + 20)
            layout.paint(contact, cx0, y0 + 60, cx0 + CONTACT, y0 + height - 60)
            layout.paint("mcon", cx0, y0 + 60, cx0 + CONTACT, y0 + height - 60)
            centre = cx0 + CONTACT // 2
            layout.paint("m1", centre - 130, y0, centre + 130, y0 + height)
            layout.label(net, "m1", centre - 130, y0, centre + 130, y0 + height)

        # gate contacted above the diffusion
        gate = x0 + strip
        centre = gate + length // 2
        low = y0 + height + 250
        layout.paint("poly", gate, y0 - 130, gate + length, low)
        layout.paint("poly", centre - 165, low - 80, centre + 165, low + CONTACT + 80)
        layout.paint("li", centre - 165, low, centre + 165, low + CONTACT)
        layout.paint("pc", centre - 85, low, centre + 85, low + CONTACT)
        layout.paint("mcon", centre - 85, low, centre + 85, low + CONTACT)
        layout.paint("m1", centre - 165, low - 50, centre + 165, low + CONTACT + 50)
        layout.label("g", "m1", centre - 165, low - 50, centre + 165, low + CONTACT + 50)

    def schematic(self):
        circuit = Subckt(self.name, ["d", "g", "s", self.net])
        circuit.mos("1", DEVICES[self.kind][2], "d", "g", "s", self.net,
                    self.DEVICE_W / 1000, self.DEVICE_L / 1000)
        return circuit
