import math
import shutil
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ota_step  # noqa: E402

CASE = ROOT / "tests" / "cases" / "ota_step"
BOLTZMANN = 1.380649e-23
CS, CF, CP = 4.68e-12, 1.2e-12, 0.3e-12


def row_limit(name):
    rows = tomllib.loads((ROOT / "signoff" / "frontend.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)["max"]


def printed(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def case_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copyfile(CASE / "run_log.txt", folder / "run.log")
    for name in (ota_step.WAVE, ota_step.NOISE):
        shutil.copyfile(CASE / name, folder / name)
    return folder


def run_script(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = ota_step.main()
    out, err = capsys.readouterr()
    return status, out, err


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# synthetic waveforms in the layout that the deck writes

STEP = 20e-12
PHASE = 60e-9
EDGE = 100e-12
GAIN = 3.9


def wave_text(responses, vdd=1.8, residues=None):
    """Phase 2 at the start, then for each response a phase 1 and an amplify phase; a response gives the
    differential output against the time from the start of its amplify phase. The drive steps by the
    residue over -GAIN, and the residue is the response's final value unless given."""
    residues = residues or [response(PHASE) for response in responses]
    rows = [(0.0, 0.0, vdd, 0.0), (10e-9, -0.73, vdd, 0.73 / GAIN), (10.1e-9, -0.73, 0.0, 0.73 / GAIN)]
    start = 35e-9
    for response, residue in zip(responses, residues):
        drive = -residue / GAIN
        rows.append((start - 12e-9, 0.0, 0.0, 0.0))
        rows.append((start, 0.0, 0.0, 0.0))
        for index in range(1, int(round(PHASE / STEP)) + 1):
            time = index * STEP
            ramp = min(time / EDGE, 1.0)
            rows.append((start + time, response(time), vdd * ramp, drive * ramp))
        rows.append((start + PHASE + EDGE, response(PHASE), 0.0, drive))
        start += PHASE + 25e-9
    lines = [" time              vod               v(phi2)           v(vdiff)         "]
    lines += [" " + " ".join(f"{value:.10e}" for value in row) + " " for row in rows]
    return "\n".join(lines) + "\n"


def exponential(final, settle):
    tau = settle / math.log(1000)
    return lambda time: final * (1 - math.exp(-time / tau))


def dipping(final, dip, rise=2e-9, start=4e-9, width=4e-9):
    """Reaches its final value at rise, then dips by dip of the step between start and start + width."""
    def response(time):
        if time < rise:
            return final * time / rise
        if start < time < start + width:
            return final * (1 - dip * (1 - math.cos(2 * math.pi * (time - start) / width)) / 2)
        return final
    return response


def write_wave(folder, responses):
    (folder / ota_step.WAVE).write_text(wave_text(responses))


# the committed run

def test_case_gives_the_figures_of_its_run(tmp_path, monkeypatch, capsys):
    status, out, _ = run_script(case_folder(tmp_path), monkeypatch, capsys)
    assert status == 0
    expected = printed((CASE / "post_log.txt").read_text())
    found = printed(out)
    assert found.keys() == expected.keys()
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-5, abs=1e-9), name


def test_ktc_figure_agrees_with_hand(compared):
    log = ota_step.log_values((CASE / "run_log.txt").read_text(), ["ktc_uv"])
    hand = math.sqrt(2 * BOLTZMANN * 300.15 * (CS + CF + CP)) / CS * 1e6
    compared("kT/C at tt", hand, log["ktc_uv"], "uV", "0.1 %")
    assert log["ktc_uv"] == pytest.approx(hand, rel=1e-3)


def test_closed_loop_gain_agrees_with_the_capacitor_ratio_and_the_loop_gain(compared):
    gain = ota_step.log_values((CASE / "run_log.txt").read_text(), ["closed_loop_gain"])["closed_loop_gain"]
    open_loop = 10 ** (ota_step.log_values((CASE / "ota_ac_tt_log.txt").read_text(), ["dc_gain_vocm_db"])["dc_gain_vocm_db"] / 20)
    beta = CF / (CS + CF + CP)
    hand = CS / CF / (1 + 1 / (open_loop * beta))
    compared("closed-loop gain at tt", hand, gain, "V/V", "1e-4 relative")
    assert gain == pytest.approx(hand, rel=1e-4)


# settling

@pytest.mark.parametrize("settle, passes", [(16.48e-9, True), (16.52e-9, False)])
def test_full_step_just_past_the_row(tmp_path, settle, passes):
    steps = [exponential(0.73, settle), exponential(-0.73, 10e-9), exponential(0.073, 10e-9)]
    found = ota_step.settling(wave_text(steps), GAIN)
    assert found["full_up_settle_ns"] == pytest.approx(settle * 1e9, abs=2e-3)
    assert (found["full_settle_ns"] <= row_limit("settling_ota_step")) == passes


@pytest.mark.parametrize("up, down", [(12e-9, 15e-9), (15e-9, 12e-9)])
def test_full_settling_is_the_worse_direction(up, down):
    steps = [exponential(0.73, up), exponential(-0.73, down), exponential(0.073, 9e-9)]
    found = ota_step.settling(wave_text(steps), GAIN)
    assert found["full_up_settle_ns"] == pytest.approx(up * 1e9, abs=2e-3)
    assert found["full_down_settle_ns"] == pytest.approx(down * 1e9, abs=2e-3)
    assert found["full_settle_ns"] == pytest.approx(15.0, abs=2e-3)


@pytest.mark.parametrize("dip, passes", [(0.0099, True), (0.0101, False)])
def test_small_step_undershoot_just_past_the_row(dip, passes):
    steps = [exponential(0.73, 10e-9), exponential(-0.73, 10e-9), dipping(0.073, dip)]
    found = ota_step.settling(wave_text(steps), GAIN)
    assert found["small_undershoot_pct"] == pytest.approx(dip * 100, abs=1e-3)
    assert (found["small_undershoot_pct"] <= row_limit("settling_small_undershoot")) == passes


def test_undershoot_of_a_falling_step_is_a_rise_above_its_final_value():
    steps = [exponential(0.73, 10e-9), exponential(-0.73, 10e-9), dipping(-0.073, 0.02)]
    found = ota_step.settling(wave_text(steps), GAIN)
    assert found["small_undershoot_pct"] == pytest.approx(2.0, abs=1e-3)
    assert found["small_overshoot_pct"] == 0


def test_overshoot_is_the_peak_past_the_final_value():
    ringing = lambda time: 0.73 * (1 - math.exp(-time / 2e-9) * math.cos(2 * math.pi * time / 8e-9))
    found = ota_step.settling(wave_text([ringing, exponential(-0.73, 10e-9), exponential(0.073, 10e-9)]), GAIN)
    peak = max(ringing(index * STEP) for index in range(int(PHASE / STEP)))
    assert found["full_up_overshoot_pct"] == pytest.approx((peak - 0.73) / 0.73 * 100, rel=1e-3)
    assert found["full_down_overshoot_pct"] == 0


@pytest.mark.parametrize("error, passes", [(0.0099, True), (0.0101, False)])
def test_residue_error_just_past_the_row(error, passes):
    # the down step falls short by twice the error, so the difference of the full residues misses by error
    steps = [exponential(0.73, 10e-9), exponential(-0.73 * (1 - 2 * error), 10e-9), exponential(0.073, 10e-9)]
    found = ota_step.settling(wave_text(steps, residues=[0.73, -0.73, 0.073]), GAIN)
    assert found["residue_error_pct"] == pytest.approx(error * 100, rel=1e-6)
    assert (found["residue_error_pct"] <= row_limit("settling_ota_step_residue")) == passes


@pytest.mark.parametrize("errors", [(0.004, 0.03), (0.03, 0.004)])
def test_residue_error_is_the_worse_difference(errors):
    # full_down and small fall short, each by its own fraction of the difference to full_up
    down = -0.73 - 1.46 * errors[0]
    small = 0.073 + (0.73 - 0.073) * errors[1]
    steps = [exponential(0.73, 10e-9), exponential(down, 10e-9), exponential(small, 10e-9)]
    found = ota_step.settling(wave_text(steps, residues=[0.73, -0.73, 0.073]), GAIN)
    assert found["residue_error_pct"] == pytest.approx(3.0, rel=1e-6)


def test_an_offset_shifts_every_residue_but_not_the_error():
    offset = 0.012
    steps = [exponential(0.73 + offset, 10e-9), exponential(-0.73 + offset, 10e-9),
             exponential(0.073 + offset, 10e-9)]
    found = ota_step.settling(wave_text(steps, residues=[0.73, -0.73, 0.073]), GAIN)
    assert found["residue_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["residue_offset_mv"] == pytest.approx(12.0, rel=1e-6)


# noise

def noise_text(devices, total=None):
    total = math.sqrt(sum(value ** 2 for value in devices.values())) if total is None else total
    lines = [f"onoise_total = {total:.10e}"]
    for name, value in devices.items():
        lines.append(f"onoise_total.{name} = {value:.10e}")
        lines.append(f"onoise_total.{name}.id = {value * 0.9:.10e}")
        lines.append(f"onoise_total.{name}.1overf = {value * 0.3:.10e}")
    return "\n".join(lines) + "\n"


def test_noise_groups_and_unknown_devices_land_in_rest():
    devices = {"m.xdut.xpair_p.msky130_fd_pr__nfet_01v8": 3e-5, "m.xdut.xsink_n.msky130_fd_pr__nfet_01v8": 4e-5,
               "m.xdut.xpb_input_out_p.msky130_fd_pr__nfet_01v8": 6e-5,
               "m.xdut.xnb_tail_n.msky130_fd_pr__pfet_01v8": 2e-5,
               "m.xdut.xspare.msky130_fd_pr__nfet_01v8": 1e-5,
               "m.xcmfb.xshare_out_p.xswitch.msky130_fd_pr__nfet_01v8": 1e-5,
               "r.xpair_p": 2e-5}
    found = ota_step.noise(noise_text(devices), 4.0, 48.36)
    assert found["main_noise_uv"] == pytest.approx(50 / 4)
    assert found["pbooster_noise_uv"] == pytest.approx(60 / 4)
    assert found["nbooster_noise_uv"] == pytest.approx(20 / 4)
    assert found["rest_noise_uv"] == pytest.approx(math.sqrt(1 + 1 + 4) * 10 / 4)
    assert found["ota_noise_uv"] == pytest.approx(math.sqrt(50**2 + 60**2 + 20**2 + 600) / 4)


def test_noise_that_does_not_add_up_is_refused():
    devices = {"m.xdut.xpair_p.msky130_fd_pr__nfet_01v8": 3e-5}
    with pytest.raises(ota_step.BenchError, match="adds up to"):
        ota_step.noise(noise_text(devices, total=3.1e-5), 4.0, 48.36)


@pytest.mark.parametrize("total_uv, passes", [(134.9, True), (135.1, False)])
def test_noise_just_past_the_row(total_uv, passes):
    ktc, gain = 48.36, 3.9
    output = math.sqrt(total_uv ** 2 - ktc ** 2) * gain * 1e-6
    found = ota_step.noise(noise_text({"m.xdut.xpair_p.msky130_fd_pr__nfet_01v8": output}), gain, ktc)
    assert found["noise_total_uv"] == pytest.approx(total_uv, rel=1e-9)
    assert (found["noise_total_uv"] <= row_limit("noise_ota_step")) == passes


# what cannot be read

@pytest.mark.parametrize("file, old, new, message", [
    ("run.log", "core_current ", "core_currant ", "lacks core_current"),
    ("run.log", "fold_n_min          =  1.", "fold_n_min          =  x.", "garbled line"),
    ("run.log", "closed_loop_gain = 3.", "closed_loop_gain = -3.", "not positive"),
    ("run.log", "Note: Simulation executed", "Error: no such vector\nNote: Simulation executed", "ngspice reported"),
    ("ota_step_noise.txt", "onoise_total = ", "onoise_totl = ", "lacks onoise_total"),
    ("ota_step_noise.txt", "xpair_p.msky130_fd_pr__nfet_01v8 = ", "xpair_p.msky130_fd_pr__nfet_01v8 = nan", "garbled line"),
    ("ota_step_wave.txt", " time ", " tim ", "does not start with the header"),
    ("ota_step_wave.txt", " v(vdiff)", "", "does not start with the header"),
    ("ota_step_wave.txt", "e-08 ", "e-08 1.0 ", "is garbled"),
])
def test_garbled_input_cannot_run(tmp_path, monkeypatch, capsys, file, old, new, message):
    folder = case_folder(tmp_path)
    edit(folder / file, old, new)
    status, out, err = run_script(folder, monkeypatch, capsys)
    assert status == 2 and out == ""
    assert message in err


@pytest.mark.parametrize("name", ["run.log", "ota_step_wave.txt", "ota_step_noise.txt"])
def test_missing_file_cannot_run(tmp_path, monkeypatch, capsys, name):
    folder = case_folder(tmp_path)
    (folder / name).unlink()
    status, out, err = run_script(folder, monkeypatch, capsys)
    assert status == 2 and out == ""
    assert f"cannot read {name}" in err


def test_missing_amplify_phase_cannot_run(tmp_path, monkeypatch, capsys):
    folder = case_folder(tmp_path)
    write_wave(folder, [exponential(0.73, 10e-9), exponential(-0.73, 10e-9)])
    status, _, err = run_script(folder, monkeypatch, capsys)
    assert status == 2
    assert "holds 2 amplify phases" in err


def test_steps_in_the_wrong_order_cannot_run(tmp_path, monkeypatch, capsys):
    folder = case_folder(tmp_path)
    write_wave(folder, [exponential(-0.73, 10e-9), exponential(0.73, 10e-9), exponential(0.073, 10e-9)])
    status, _, err = run_script(folder, monkeypatch, capsys)
    assert status == 2
    assert "opposite ends" in err


def test_run_without_its_folder_cannot_run(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ota_step.main() == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
