import json
from pathlib import Path

import pytest

from kadcell import ota_compare
from kadcell.ota_compare import CompareError

ROOT = Path(__file__).resolve().parents[1]
HAND = json.loads((ROOT / "design" / "ota_start.json").read_text())


def runs(step=None, ac=None):
    """ota_step and ota_ac figures at every corner, each name with the values printed under it."""
    step = step or {"noise_total_uv": [120.0], "full_settle_ns": [12.0], "small_settle_ns": [11.0],
                    "core_ma": [2.0]}
    ac = ac or {"dc_gain_vocm_db": [88.0], "dc_gain_high_db": [86.0], "dc_gain_low_db": [84.0],
                "pbooster_hz": [2e8], "nbooster_hz": [1.9e8]}
    return {(bench, corner): dict(figures) for corner in ota_compare.CORNERS
            for bench, figures in (("ota_step", step), ("ota_ac", ac))}


def test_hand_figures_come_from_the_record_at_each_corner():
    assert ota_compare.hand_figure(HAND, "ff_hot", ("noise_uv", "total_uv"), "uV") == \
        HAND["figures"]["ff_hot"]["noise_uv"]["total_uv"]
    assert ota_compare.hand_figure(HAND, "tt", ("booster_hz", "pbooster"), "MHz") == pytest.approx(
        HAND["figures"]["tt"]["booster_hz"]["pbooster"] / 1e6)


@pytest.mark.parametrize("keys", [("noise_uv", "none_uv"), ("nothing",)])
def test_a_missing_hand_figure_is_refused(keys):
    with pytest.raises(CompareError, match="no figure"):
        ota_compare.hand_figure(HAND, "tt", keys, "uV")


def test_a_hand_figure_that_is_not_a_number_is_refused():
    record = {"figures": {"tt": {"tau_ns": "fast"}}}
    with pytest.raises(CompareError, match="not a number"):
        ota_compare.hand_figure(record, "tt", ("tau_ns",), "ns")


@pytest.mark.parametrize("high, low", [(86.0, 84.0), (84.0, 86.0)])
def test_gain_at_the_swing_is_the_lower_end_in_either_order(high, low):
    found = runs(ac={"dc_gain_high_db": [high], "dc_gain_low_db": [low]})
    spec = ("ota_ac", ("dc_gain_high_db", "dc_gain_low_db"), min)
    assert ota_compare.simulated_figure(found, "tt", spec, "dB") == 84.0


@pytest.mark.parametrize("values", [[12.0, 12.5], [12.5, 12.0]])
def test_settling_is_the_slower_of_the_values_printed(values):
    found = runs(step={"full_settle_ns": values})
    assert ota_compare.simulated_figure(found, "ss_cold", ("ota_step", ("full_settle_ns",), max), "ns") == 12.5


def test_a_missing_run_or_figure_is_refused():
    found = runs()
    del found[("ota_ac", "ff_hot")]
    with pytest.raises(CompareError, match="no ota_ac run at ff_hot"):
        ota_compare.simulated_figure(found, "ff_hot", ("ota_ac", ("dc_gain_vocm_db",), min), "dB")
    with pytest.raises(CompareError, match="printed no core_ma"):
        ota_compare.simulated_figure(runs(step={"noise_total_uv": [1.0]}), "tt", ("ota_step", ("core_ma",), max),
                                     "mA")


def test_table_sets_both_records_side_by_side():
    text = ota_compare.table({"hand": HAND, "optimised": HAND}, {"hand": runs(), "optimised": runs()})
    lines = text.splitlines()
    assert lines[0].startswith(".. written by make ota-compare")
    assert "     - Optimised record, simulated" in lines
    rows = [line for line in lines if line.startswith("   * - ") and "Figure" not in line]
    assert len(rows) == len(ota_compare.ROWS) * len(ota_compare.CORNERS)
    noise = lines.index("   * - OTA noise with kT/C (uV)")
    assert lines[noise + 1:noise + 4] == ["     - tt", f"     - {HAND['figures']['tt']['noise_uv']['total_uv']:.4g}",
                                          "     - 120"]
