import sys
from pathlib import Path

import pytest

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
