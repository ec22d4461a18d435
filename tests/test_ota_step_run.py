import json
from pathlib import Path

import pytest

from kadcell import ngspice, ota_step_run
from kadcell.ngspice import SimulationError
from kadcell.ota import read_record
from kadcell.ota_step_run import RunError

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "design" / "ota.json"
FIGURES = {"full_settle_ns": [11.6], "small_undershoot_pct": [1e-05], "noise_total_uv": [124.8]}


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

@pytest.mark.parametrize("compensation", [None, {"pbooster": {"w": 8.22, "l": 8.22}, "nbooster": {"w": 4.0, "l": 4.0}}])
def test_no_compensation_netlist_lacks_only_the_capacitors(tmp_path, compensation):
    # the record in use, and a copy with both capacitors in case it has none
    record = RECORD
    if compensation:
        record = tmp_path / "record.json"
        record.write_text(json.dumps(json.loads(RECORD.read_text()) | {"compensation": compensation}))
    before = record.read_bytes()
    normal = ota_step_run.core_netlist(record).splitlines()
    variant = ota_step_run.core_netlist(record, compensated=False).splitlines()
    assert record.read_bytes() == before
    capacitors = sum(1 for capacitor in read_record(record)["compensation"].values() if capacitor)
    assert sum("cap_mim" in line for line in normal) == 2 * capacitors
    assert capacitors == 2 or not compensation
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


# figures and status

def test_every_corner_prints_its_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(ota_step_run, "run_corner", lambda *args: FIGURES)
    assert ota_step_run.main(["--folder", str(tmp_path), "--corners", "tt,ff_hot"]) == 0
    out = capsys.readouterr().out
    for corner in ("tt", "ff_hot"):
        for name, values in FIGURES.items():
            assert f"ota_step {corner}: {name} = {values[0]:.6g}" in out


def test_a_corner_that_cannot_run_makes_the_status_2(tmp_path, monkeypatch, capsys):
    def run_corner(bench, record, corner, folder, compensated):
        if corner["name"] == "ss_cold":
            raise RunError("no convergence")
        return FIGURES
    monkeypatch.setattr(ota_step_run, "run_corner", run_corner)
    assert ota_step_run.main(["--folder", str(tmp_path), "--corners", "tt,ss_cold"]) == 2
    captured = capsys.readouterr()
    assert "ota_step ss_cold: cannot run: no convergence" in captured.err
    assert "ota_step tt: full_settle_ns = 11.6" in captured.out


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
