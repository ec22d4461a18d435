from pathlib import Path

import pytest

from kadcell import ngspice, ota_step_run
from kadcell.ngspice import SimulationError
from kadcell.ota_step_run import RunError

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "design" / "ota_start.json"
STEP_ROWS = {"settling_ota_step", "settling_ota_step_residue", "settling_small_undershoot", "noise_ota_step"}


def passing(found_rows):
    """Figures inside every row, halfway between the limits or 10 % inside a lone one."""
    figures = {}
    for row in found_rows:
        if row.low is not None and row.high is not None:
            value = (row.low + row.high) / 2
        else:
            value = row.high * 0.9 if row.high is not None else row.low * 1.1
        figures[row.figure] = [value]
    return figures


def step_rows():
    return {row.name: row for row in ota_step_run.rows("ota_step", "tt")}


# record, corners and options

def test_unreadable_record_exits_2(tmp_path, capsys):
    assert ota_step_run.main(["--record", str(tmp_path / "missing.json"), "--folder", str(tmp_path)]) == 2
    assert "cannot read the OTA sizing record" in capsys.readouterr().err
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{")
    assert ota_step_run.main(["--record", str(garbled), "--folder", str(tmp_path)]) == 2
    assert "not valid JSON" in capsys.readouterr().err


def test_unknown_corner_exits_2_before_any_run(tmp_path, capsys):
    assert ota_step_run.main(["--corners", "tt,nokit_corner", "--folder", str(tmp_path)]) == 2
    assert "unknown corner nokit_corner" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("jobs", ["0", "4"])
def test_jobs_outside_one_to_three_are_refused(tmp_path, jobs):
    with pytest.raises(SystemExit) as stop:
        ota_step_run.main(["--jobs", jobs, "--folder", str(tmp_path)])
    assert stop.value.code == 2


# the netlist without compensation

def test_no_compensation_netlist_lacks_only_the_capacitors():
    before = RECORD.read_bytes()
    normal = ota_step_run.core_netlist(RECORD).splitlines()
    variant = ota_step_run.core_netlist(RECORD, compensated=False).splitlines()
    assert RECORD.read_bytes() == before
    assert sum("cap_mim" in line for line in normal) == 4
    assert not any("cap_mim" in line for line in variant)
    assert variant[0] == normal[0] + ", compensation removed"
    assert variant[1:] == [line for line in normal[1:] if "cap_mim" not in line]


# post script and printed figures

def test_failing_post_script_exits_2(tmp_path, monkeypatch, capsys):
    # ngspice writes nothing here, so the post script finds no run.log
    monkeypatch.setattr(ota_step_run.ngspice, "run", lambda *args, **kwargs: "")
    folder = tmp_path / "runs"
    assert ota_step_run.main(["--no-compensation", "--folder", str(folder)]) == 2
    err = capsys.readouterr().err
    assert "post script benches/ota_step.py exited with 2" in err and "run.log" in err
    assert (folder / "tt" / "post.log").is_file()
    assert "cap_mim" not in (folder / "tt" / "ota_core.spice").read_text()


@pytest.mark.parametrize("text", ["full_settle_ns = 11.6\nsettled\n", "full_settle_ns = 1.1.6\n", ""])
def test_unread_post_output_fails(text):
    with pytest.raises(RunError):
        ota_step_run.printed(text, "post")


def test_ac_log_needs_every_figure_it_shows():
    log = "".join(f"{name} = 1.0\n" for name in ota_step_run.AC_SHOWN[1:])
    with pytest.raises(SimulationError, match=f"missing, first {ota_step_run.AC_SHOWN[0]}"):
        ota_step_run.log_figures(log)


def test_ac_log_keeps_every_gain_value():
    log = "dc_gain_db = 88\n" + "".join(f"{name} = 1.0\n" for name in ota_step_run.AC_SHOWN) + "dc_gain_db = 69\n"
    assert ota_step_run.log_figures(log)["dc_gain_db"] == [88.0, 69.0]


# rows and judging

def test_ota_step_rows_are_read_from_the_configuration():
    assert set(step_rows()) == STEP_ROWS
    assert all(row.high is not None and row.low is None for row in step_rows().values())


@pytest.mark.parametrize("name", sorted(STEP_ROWS))
def test_figure_just_past_a_row_fails(name):
    found_rows = list(step_rows().values())
    row = step_rows()[name]
    figures = passing(found_rows)
    figures[row.figure] = [row.high]
    assert ota_step_run.judge(figures, found_rows) == []
    figures[row.figure] = [row.high * 1.0001]
    failures = ota_step_run.judge(figures, found_rows)
    assert len(failures) == 1 and failures[0].startswith(f"row {name}:")


@pytest.mark.parametrize("name", sorted(STEP_ROWS))
def test_figure_just_past_a_row_makes_the_status_1(name, tmp_path, monkeypatch, capsys):
    row = step_rows()[name]
    figures = passing(list(step_rows().values()))
    monkeypatch.setattr(ota_step_run, "run_corner", lambda *args: figures)
    assert ota_step_run.main(["--folder", str(tmp_path)]) == 0
    figures[row.figure] = [row.high * 1.0001]
    assert ota_step_run.main(["--folder", str(tmp_path)]) == 1
    assert f"row {name}: {row.figure}" in capsys.readouterr().out


@pytest.mark.parametrize("values", [[86.0, 69.99], [69.99, 86.0]])
def test_every_gain_value_is_judged(values):
    found_rows = ota_step_run.rows("ota_ac", "tt")
    assert [row.name for row in found_rows] == ["dc_gain"]
    assert ota_step_run.judge({"dc_gain_db": [86.0, 70.0]}, found_rows) == []
    failures = ota_step_run.judge({"dc_gain_db": values}, found_rows)
    assert failures == ["row dc_gain: dc_gain_db = 69.99, under 70"]


def test_row_without_its_figure_cannot_be_judged(tmp_path, monkeypatch, capsys):
    figures = passing(list(step_rows().values()))
    del figures["noise_total_uv"]
    monkeypatch.setattr(ota_step_run, "run_corner", lambda *args: figures)
    assert ota_step_run.main(["--folder", str(tmp_path)]) == 2
    assert "needs noise_total_uv" in capsys.readouterr().err


def test_configuration_without_a_row_on_the_bench_fails(tmp_path):
    config = tmp_path / "frontend.toml"
    config.write_text('[[spec]]\nname = "other"\nfigure = "ota_ac.dc_gain_db"\nmin = 70\n')
    with pytest.raises(RunError, match="no row on ota_step"):
        ota_step_run.rows("ota_step", "tt", config)


# cells and models

def test_cells_of_the_bench_come_from_the_netlists_subcells_first():
    text = ota_step_run.deck("ota_step", ngspice.pick(["tt"])[0])
    cells = ota_step_run.cell_netlists(text)
    assert list(cells)[-1] == "cmfb" and "ota_core" not in cells
    for name, netlist in cells.items():
        assert f".subckt {name} " in netlist


def test_cells_are_ordered_and_a_missing_one_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".subckt top a b\nXinner a b inner\nXfet a b a a sky130_fd_pr__nfet_01v8 "
                                        "w=1 l=0.15\n.ends\n")
    (tmp_path / "inner.spice").write_text(".subckt inner a b\nR1 a b 1k\n.ends\n")
    cells = ota_step_run.cell_netlists("Xdut n1 n2 top\nXcore n1 ota_core\n", tmp_path)
    assert list(cells) == ["inner", "top"]
    (tmp_path / "inner.spice").unlink()
    with pytest.raises(RunError, match="cannot read the netlist of inner"):
        ota_step_run.cell_netlists("Xdut n1 n2 top\n", tmp_path)


@pytest.mark.parametrize("corner, files", [
    ("tt", ["parameters_res_nom", "parameters_cap_nom", "res_typical__cap_typical.spice"]),
    ("ss_cold", ["parameters_fet_ss", "parameters_res_high", "parameters_cap_high", "res_high__cap_high.spice"]),
    ("ff_hot", ["parameters_fet_ff", "parameters_res_low", "parameters_cap_low", "res_low__cap_low.spice"]),
])
def test_model_header_follows_the_corner(corner, files):
    process = ngspice.pick([corner])[0]["process"]
    header = ngspice.model_header(process, **ngspice.corner_parts(corner))
    for name in files:
        assert name in header
    assert "typical" not in header or corner == "tt"


def test_model_header_refuses_what_the_kit_lacks():
    with pytest.raises(SimulationError, match="no section nokit"):
        ngspice.model_header("nokit")
    with pytest.raises(SimulationError, match="no models for res high with cap typ"):
        ngspice.model_header("ss", res="high")
