"""Drawn sky130 layouts read back for the project's own checks."""

from pathlib import Path

import klayout.db as db

# GDS layer and datatype of the drawn layers and their labels
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "met1_label": (68, 5), "via1": (68, 44), "met2": (69, 20), "met2_label": (69, 5),
    "via2": (69, 44), "met3": (70, 20), "met3_label": (70, 5), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
}


class LayoutError(Exception):
    pass


def read_top(path, flat=False):
    """The layout of a GDS file and its one top cell, flattened if asked."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path} as GDS ({str(error).splitlines()[0]})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, expected one")
    top = tops[0]
    if flat:
        layout.flatten(top.cell_index(), -1, True)
    return layout, top


def index(layout, name):
    return layout.layer(*LAYERS[name])
