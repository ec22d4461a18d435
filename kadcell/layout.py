"""Rectangle layouts that are written out as Magic Tcl."""

from dataclasses import dataclass, field

GRID_NM = 5

# plain layers go down before the contacts that join them, so a contact is never painted over
PAINT_ORDER = ["nwell", "pwell", "ndiff", "pdiff", "psd", "nsd", "poly", "li", "m1", "m2", "m3", "m4", "m5",
               "mimcap", "ndc", "pdc", "psc", "nsc", "pc", "mcon", "via1", "via2", "via3", "via4", "mimcc"]


def to_nm(value_um):
    """Snap a length in um to the manufacturing grid, in integer nm."""
    nm = round(value_um * 1000)
    return GRID_NM * round(nm / GRID_NM)


def up_nm(value_um):
    """Round a length in um up to the grid, in integer nm."""
    nm = round(value_um * 1000)
    return GRID_NM * -(-nm // GRID_NM)


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty {self.layer} rectangle {self.x0},{self.y0} {self.x1},{self.y1}")
        for value in (self.x0, self.y0, self.x1, self.y1):
            if value % GRID_NM:
                raise ValueError(f"{self.layer} rectangle off the {GRID_NM} nm grid")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    rect: Rect
    port: bool = True


@dataclass
class Layout:
    """Flat list of painted rectangles and port labels, in nm."""

    name: str
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def paint(self, layer, x0, y0, x1, y1):
        rect = Rect(layer, x0, y0, x1, y1)
        self.rects.append(rect)
        return rect

    def label(self, text, layer, x0, y0, x1, y1, port=True):
        self.labels.append(Label(text, layer, Rect(layer, x0, y0, x1, y1), port))

    def on(self, layer):
        return [rect for rect in self.rects if rect.layer == layer]

    def bbox(self, layers=None):
        rects = [r for r in self.rects if layers is None or r.layer in layers]
        if not rects:
            raise ValueError(f"{self.name} has nothing on {layers}")
        return (min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects))

    def ports(self):
        names = []
        for label in self.labels:
            if label.port and label.text not in names:
                names.append(label.text)
        return names

    def tcl(self):
        """Magic commands that draw the cell into the current edit cell."""
        lines = []
        for rect in sorted(self.rects, key=_rank):
            lines.append(f"box {_um(rect.x0)} {_um(rect.y0)} {_um(rect.x1)} {_um(rect.y1)}")
            lines.append(f"paint {rect.layer}")
        order = {name: index for index, name in enumerate(self.ports(), start=1)}
        made = set()
        for label in self.labels:
            rect = label.rect
            lines.append(f"box {_um(rect.x0)} {_um(rect.y0)} {_um(rect.x1)} {_um(rect.y1)}")
            lines.append(f"label {label.text} c {label.layer}")
            # one port index per net, further labels of the net stay plain
            if label.port and label.text not in made:
                lines.append(f"port make {order[label.text]}")
                made.add(label.text)
        return "\n".join(lines) + "\n"


def _rank(rect):
    try:
        return PAINT_ORDER.index(rect.layer)
    except ValueError:
        raise ValueError(f"layer {rect.layer} has no place in the paint order") from None


def _um(nm):
    return f"{nm / 1000:.3f}um"
