import sys
from pathlib import Path

import pytest

from kadcell import catalog
from kadcell.cmfb import Cmfb

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cmfb_refresh  # noqa: E402


def test_lost_charge_against_the_held_node(tmp_path, compared):
    # a held node takes a slightly different share of the gate's turn-off charge, about 0.08 fC at the cell's
    # widths, so the two are compared on a gate with twice the PMOS, whose loss is ten times that
    cell = catalog.find("cmfb")
    wide = Cmfb(cell.name, unit=cell.unit, switch=cell.switch, gate_n=cell.gate_n, gate_p=2 * cell.gate_p,
                inverter_n=cell.inverter_n, inverter_p=cell.inverter_p)
    found = cmfb_refresh.run(tmp_path, "tt", wide, parts=("held",))
    compared("charge lost from vcmfb a cycle, PMOS of the gate doubled", 1e15 * found["held"], 1e15 * found["lost"],
             "fC", "10 %", names=("vcmfb held", "vcmfb floating"))
    assert abs(found["held"]) > 0.5e-15
    assert found["lost"] == pytest.approx(found["held"], rel=0.10)
