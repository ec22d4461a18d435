import sys
from pathlib import Path

import pytest

from kadcell import catalog
from kadcell.cmfb import Cmfb

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cmfb_refresh  # noqa: E402


@pytest.fixture(scope="module", params=["ss_cold", "ff_hot"])
def corner_run(request, tmp_path_factory):
    return cmfb_refresh.run(tmp_path_factory.mktemp(f"cmfb_{request.param}"), request.param, parts=())


def test_control_node_keeps_its_charge(corner_run):
    assert abs(corner_run["offset"]) <= cmfb_refresh.OFFSET_LIMIT


def test_output_switches_within_the_row(corner_run):
    assert abs(corner_run["offset"]) + abs(corner_run["output_offset"]) <= cmfb_refresh.OFFSET_LIMIT


def test_gate_conducts_through_the_control_range(corner_run):
    assert min(corner_run["transfer"].values()) > 0.99


def test_lost_charge_against_the_held_node(tmp_path, compared):
    # at the cell's own widths the loss is a small difference of larger charges, so the two ways of measuring
    # it are compared on a gate with twice the PMOS, whose loss is several times larger
    cell = catalog.find("cmfb")
    wide = Cmfb(cell.name, unit=cell.unit, switch=cell.switch, gate_n=cell.gate_n, gate_p=2 * cell.gate_p,
                inverter_n=cell.inverter_n, inverter_p=cell.inverter_p)
    found = cmfb_refresh.run(tmp_path, "tt", wide, parts=("held",))
    compared("charge lost from vcmfb a cycle, PMOS of the gate doubled", 1e15 * found["held"], 1e15 * found["lost"],
             "fC", "10 %", names=("vcmfb held", "vcmfb floating"))
    assert abs(found["held"]) > 0.5e-15
    assert found["lost"] == pytest.approx(found["held"], rel=0.10)
