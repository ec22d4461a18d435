"""Every cell that the project builds, at the sizes it signs off."""

from kadcell.cascode_mirror import CascodeMirror
from kadcell.cmfb import Cmfb
from kadcell.guard_ring import GuardRingCell
from kadcell.input_pair import InputPair
from kadcell.mim_array import MimArray
from kadcell.ota import OtaCore
from kadcell.switches import BootstrapSwitch, BottomPlateSwitch

CELLS = [
    InputPair("input_pair", w=96.0, l=0.5, fingers=16, dummies=1),
    InputPair("input_pair_small", w=8.0, l=0.15, fingers=4, dummies=1),
    InputPair("input_pair_large", w=192.0, l=1.0, fingers=32, dummies=2),
    GuardRingCell("guard_ring_p", inner_width=12.0, inner_height=6.0, kind="p", net="vss"),
    GuardRingCell("guard_ring_n", inner_width=12.0, inner_height=6.0, kind="n", net="vdd"),
    CascodeMirror("cascode_mirror_n", "n", [2, 80, 15, 15, 2], 5.0, 1.0, 5.0, 0.5, dummies=1, rows=6),
    CascodeMirror("cascode_mirror_n_small", "n", [1, 2], 0.84, 0.15, 0.84, 0.15, dummies=1),
    CascodeMirror("cascode_mirror_n_large", "n", [4, 8, 8, 12], 10.0, 2.0, 6.0, 0.5, dummies=2, rows=4),
    CascodeMirror("cascode_mirror_p", "p", [2, 55, 55], 20.0, 2.0, 20.0, 0.15, dummies=1, rows=7),
    CascodeMirror("cascode_mirror_p_small", "p", [1, 3], 0.84, 0.5, 0.84, 0.15, dummies=0),
    CascodeMirror("cascode_mirror_p_large", "p", [3, 6, 12, 9], 12.0, 2.0, 8.0, 0.5, dummies=2, rows=3),
    MimArray("mim_array", "design/arrays/mim_array.map", unit=7.6),
    MimArray("mim_array_small", "design/arrays/mim_array_small.map", unit=2.0),
    MimArray("mim_array_large", "design/arrays/mim_array_large.map", unit=10.0),
    OtaCore("ota_core", "design/ota.json"),
    Cmfb("cmfb", unit=3.6, switch="bootstrap_switch_small"),
    BootstrapSwitch("bootstrap_switch", w=16.0, boost=14.0, drive=2.0),
    BootstrapSwitch("bootstrap_switch_small", w=1.0, boost=4.0, drive=0.5),
    BootstrapSwitch("bootstrap_switch_large", w=32.0, boost=24.0, drive=4.0),
    BottomPlateSwitch("bottom_plate_switch", group=0.6),
    BottomPlateSwitch("bottom_plate_switch_fixed", group=0.48, fixed=True),
    BottomPlateSwitch("bottom_plate_switch_small", group=0.24, boost=6.0, drive=0.75),
    BottomPlateSwitch("bottom_plate_switch_large", group=1.2, boost=14.0, drive=2.0),
]


def find(name):
    for cell in CELLS:
        if cell.name == name:
            return cell
    known = ", ".join(cell.name for cell in CELLS)
    raise KeyError(f"no cell named {name!r} (cells: {known})")
