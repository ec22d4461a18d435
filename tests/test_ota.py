import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kadcell import build, catalog, ngspice
from kadcell import ota
from kadcell.ngspice import SimulationError
from kadcell.ota import OtaCore, RecordError, read_record

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ota_op  # noqa: E402

RECORD = ROOT / "design" / "ota.json"
DECK = ROOT / "benches" / "ota_ac.sp"
BIAS = ROOT / ota.BIAS
CASES = ROOT / "tests" / "cases" / "ota"
PROVISIONAL = CASES / "provisional.json"

ROLES = {
    "main": {"pair": ["pair_p", "pair_n"], "tail": ["tail"], "source": ["source_p", "source_n"],
             "pcascode": ["pcascode_p", "pcascode_n"], "ncascode": ["ncascode_p", "ncascode_n"],
             "sink": ["sink_p", "sink_n"]},
    "pbooster": {role: [f"pb_{role}_{branch}_{side}" for side in "pn" for branch in ("out", "diode")]
                 for role in ("input", "source", "cascode", "sink")} | {"tail": ["pb_tail_p", "pb_tail_n"]},
    "nbooster": {role: [f"nb_{role}_{branch}_{side}" for side in "pn" for branch in ("out", "diode")]
                 for role in ("input", "load")} | {"tail": ["nb_tail_p", "nb_tail_n"]},
}
PMOS_ROLES = {("main", "source"), ("main", "pcascode"), ("pbooster", "source"), ("pbooster", "cascode"),
              ("nbooster", "input"), ("nbooster", "tail")}


def capacitors(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X") and ota.MIM in line.split():
            name, top, bottom, model, *sizes = line.split()
            values = dict(size.split("=") for size in sizes)
            found[name[1:]] = {"nets": (top, bottom), "w": float(values["w"]), "l": float(values["l"])}
    return found


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X") and ota.MIM not in line.split():
            name, drain, gate, source, body, model, *sizes = line.split()
            values = dict(size.split("=") for size in sizes)
            found[name[1:]] = {"nets": (drain, gate, source, body), "model": model, "w": float(values["w"]),
                               "l": float(values["l"]), "m": int(values.get("m", 1))}
    return found


def write_record(folder, edit):
    record = json.loads(RECORD.read_text())
    edit(record)
    path = folder / "record.json"
    path.write_text(json.dumps(record))
    return path


def test_netlist_has_the_devices_of_the_record():
    record = json.loads(RECORD.read_text())
    found = devices(catalog.find("ota_core").schematic().text("test"))
    expected = {name for group in ROLES.values() for names in group.values() for name in names}
    assert set(found) == expected
    for group, roles in ROLES.items():
        for role, names in roles.items():
            entry = record[group][role]
            model = ota.PMOS if (group, role) in PMOS_ROLES else ota.NMOS
            for name in names:
                device = found[name]
                assert device["model"] == model, name
                assert device["m"] == entry["fingers"], name
                assert device["w"] * device["m"] == pytest.approx(entry["w"]), name
                assert device["l"] == pytest.approx(entry["l"]), name
                assert device["nets"][3] == ("vdd" if model == ota.PMOS else "vss"), name


def test_netlist_has_the_compensation_of_the_record():
    record = json.loads(RECORD.read_text())
    found = capacitors(catalog.find("ota_core").schematic().text("test"))
    expected = {}
    for group, prefix in (("pbooster", "pb"), ("nbooster", "nb")):
        entry = record.get("compensation", {}).get(group)
        if entry:
            for side in "pn":
                expected[f"{prefix}_comp_{side}"] = (f"{ota.COMPENSATED[group]}_{side}", "vss", entry["w"], entry["l"])
    assert {name: (*found[name]["nets"], found[name]["w"], found[name]["l"]) for name in found} == expected


@pytest.mark.parametrize("entry", [0, None, "absent"])
def test_a_record_without_compensation_puts_no_capacitor(tmp_path, entry):
    def edit(record):
        if entry == "absent":
            record.pop("compensation", None)
        else:
            record["compensation"] = {"pbooster": entry, "nbooster": entry}
    path = write_record(tmp_path, edit)
    text = OtaCore("ota_core", str(path)).schematic().text("test")
    assert ota.MIM not in text
    assert set(devices(text)) == {name for group in ROLES.values() for names in group.values() for name in names}


def test_a_compensation_capacitor_goes_from_the_booster_output_to_vss(tmp_path):
    path = write_record(tmp_path, lambda r: r.update(compensation={"pbooster": {"w": 8.22, "l": 8.22}, "nbooster": 0}))
    found = capacitors(OtaCore("ota_core", str(path)).schematic().text("test"))
    assert found == {f"pb_comp_{side}": {"nets": (f"pgate_{side}", "vss"), "w": 8.22, "l": 8.22} for side in "pn"}
    capacitor = read_record(path)["compensation"]["pbooster"]
    assert capacitor.capacitance == pytest.approx(2e-15 * 8.37 ** 2)


def test_committed_netlist_is_the_generated_one():
    written = (ROOT / "netlists" / "ota_core.spice").read_text()
    assert written == catalog.find("ota_core").schematic().text("kadcell.build from kadcell/catalog.py")


def test_ports_in_order():
    text = catalog.find("ota_core").schematic().text("test")
    assert text.splitlines()[1] == (".subckt ota_core inp inn outp outn vcmfb vbn vbp vbp_boost vbp_casc_boost "
                                    "vref_fold vref_sink vdd vss")


def test_boosters_invert_from_the_sensed_node_to_the_cascode_gate():
    found = devices(catalog.find("ota_core").schematic().text("test"))
    for side in "pn":
        assert found[f"pb_input_out_{side}"]["nets"][:2] == (f"pb_fold_out_{side}", f"fold_{side}")
        assert found[f"pb_cascode_out_{side}"]["nets"][0] == f"pgate_{side}"
        assert found[f"pb_sink_diode_{side}"]["nets"][:2] == (f"pb_diode_{side}", f"pb_diode_{side}")
        assert found[f"nb_input_out_{side}"]["nets"][:2] == (f"ngate_{side}", f"sink_{side}")
        assert found[f"nb_input_diode_{side}"]["nets"][1] == "vref_sink"
        assert found[f"pcascode_{side}"]["nets"][:3] == (f"out{side}", f"pgate_{side}", f"fold_{side}")
        assert found[f"ncascode_{side}"]["nets"][:3] == (f"out{side}", f"ngate_{side}", f"sink_{side}")


@pytest.mark.parametrize("edit, message", [
    (lambda r: r["main"].pop("sink"), "main.sink must be an object"),
    (lambda r: r.pop("nbooster"), "no 'nbooster' section"),
    (lambda r: r["pbooster"]["tail"].pop("fingers"), "pbooster.tail has no fingers"),
    (lambda r: r["main"]["pair"].update(w=-96.0), "main.pair.w must be a positive number"),
    (lambda r: r["main"]["pair"].update(w="96"), "main.pair.w must be a positive number"),
    (lambda r: r["main"]["tail"].update(fingers=4.5), "main.tail.fingers must be a positive whole number"),
    (lambda r: r["main"]["source"].update(w=r["main"]["source"]["w"] + 0.001), "does not split into"),
    (lambda r: r["main"]["pcascode"].update(l=0.1), "below the 0.15 um minimum"),
    (lambda r: r["nbooster"]["load"].update(w=0.8, fingers=2), "finger width 0.4 um is below 0.42 um"),
    (lambda r: r["levels"].pop("fold"), "levels.fold must be a positive number"),
    (lambda r: r.update(bias_ports=["vbn", "vbp", "vbp_boost", "vbp_cascode", "vref_fold", "vref_sink"]),
     "bias_ports must be"),
    (lambda r: r.update(source=""), "does not say where it came from"),
    (lambda r: r.update(compensation=[]), "compensation must be an object"),
    (lambda r: r.update(compensation={"cbooster": 0}), "unknown booster 'cbooster'"),
    (lambda r: r.update(compensation={"pbooster": 140e-15}), "compensation.pbooster must be 0 or an object"),
    (lambda r: r.update(compensation={"pbooster": {"w": 8.22}}), "compensation.pbooster has no l"),
    (lambda r: r.update(compensation={"pbooster": {"w": 8.22, "l": "8.22"}}), "compensation.pbooster.l must be"),
    (lambda r: r.update(compensation={"pbooster": {"w": 1.99, "l": 8.22}}), "below the 2 um minimum"),
    (lambda r: r.update(compensation={"pbooster": {"w": 8.2225, "l": 8.22}}), "off the 5 nm grid"),
    (lambda r: r.update(compensation={"pbooster": {"w": 8.22, "l": 8.22, "c_f": 280e-15}}), "does not match"),
    (lambda r: r.update(compensation={"pbooster": {"w": 8.22, "l": 8.22, "m": 2}}), "unknown entry 'm'"),
])
def test_garbled_record_is_refused(tmp_path, edit, message):
    path = write_record(tmp_path, edit)
    with pytest.raises(RecordError, match=re.escape(message)):
        OtaCore("ota_core", str(path)).schematic()


def test_unreadable_records_are_refused(tmp_path):
    with pytest.raises(RecordError, match="cannot read the OTA sizing record"):
        read_record(tmp_path / "none.json")
    broken = tmp_path / "broken.json"
    broken.write_text(RECORD.read_text()[:-40])
    with pytest.raises(RecordError, match="is not valid JSON"):
        read_record(broken)
    listed = tmp_path / "list.json"
    listed.write_text("[]")
    with pytest.raises(RecordError, match="one JSON object"):
        read_record(listed)


def test_build_writes_the_netlist_and_no_layout(tmp_path):
    code = build.main(["ota_core", "--out", str(tmp_path), "--netlists", str(tmp_path / "netlists")])
    assert code == 0
    text = (tmp_path / "netlists" / "ota_core.spice").read_text()
    assert len(devices(text)) == 39
    assert len(capacitors(text)) == 2 * sum(1 for entry in json.loads(RECORD.read_text())["compensation"].values()
                                            if entry)
    assert not (tmp_path / "tcl" / "ota_core.tcl").exists()
    assert not (tmp_path / "gds" / "ota_core.gds").exists()


def test_build_stops_on_a_missing_record(tmp_path, monkeypatch, capsys):
    missing = OtaCore("ota_core", str(tmp_path / "none.json"))
    monkeypatch.setattr(catalog, "CELLS", [missing])
    code = build.main(["ota_core", "--out", str(tmp_path), "--netlists", str(tmp_path / "netlists")])
    assert code == 1
    assert "ota_core: cannot read the OTA sizing record" in capsys.readouterr().err


# device table of doc/ota.rst

TABLE = ROOT / "doc" / "ota_devices.inc"


def table_rows(text):
    """The table's rows as lists of cells, header first."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     - "):
            rows[-1].append(line[len("     - "):])
    return rows


def test_committed_device_table_is_the_generated_one():
    found = read_record(RECORD)
    assert TABLE.read_text() == ota.device_table(found["devices"], capacitors=found["compensation"]), \
        "doc/ota_devices.inc is stale: run make ota-table"
    assert ".. include:: ota_devices.inc" in (ROOT / "doc" / "ota.rst").read_text()


@pytest.mark.parametrize("record", [RECORD, PROVISIONAL])
def test_device_table_holds_every_device_of_the_record(record):
    devices = read_record(record)["devices"]
    rows = table_rows(ota.device_table(devices))
    assert rows[0] == ["Device", "Type", "W/L (um)", "Fingers", "Current at tt (uA)"]
    assert len(rows) - 1 == sum(len(roles) for roles in devices.values())
    for (group, role, label, kind), row in zip(ota.TABLE_ROWS, rows[1:]):
        device = devices[group][role]
        assert row[0] == label
        assert row[1] == ("pfet_01v8" if (group, role) in PMOS_ROLES else "nfet_01v8"), label
        width, length = map(float, row[2].split("/"))
        assert (width, length, int(row[3])) == (device.w, device.l, device.fingers), label
        assert float(row[4]) == pytest.approx(device.id * 1e6, rel=5e-3), label


def test_device_table_lists_each_compensation_capacitor(tmp_path):
    path = write_record(tmp_path, lambda r: r.update(compensation={"pbooster": {"w": 8.22, "l": 8.22}, "nbooster": 0}))
    found = read_record(path)
    rows = table_rows(ota.device_table(found["devices"], capacitors=found["compensation"]))
    added = rows[1 + len(ota.TABLE_ROWS):]
    assert added == [["PMOS-cascode booster output to vss, a side, 140 fF", "cap_mim_m3_1", "8.22/8.22", "1", "none"]]


def test_device_table_follows_a_changed_record(tmp_path):
    path = write_record(tmp_path, lambda r: r["pbooster"]["input"].update(w=9.6, fingers=2, id=19e-6))
    text = ota.device_table(read_record(path)["devices"])
    assert text != TABLE.read_text()
    row = next(row for row in table_rows(text) if row[0] == "PMOS-cascode booster input")
    length = json.loads(RECORD.read_text())["pbooster"]["input"]["l"]
    assert row[2:] == [f"9.6/{length:g}", "2", "19"]


def test_table_command_writes_the_table(tmp_path, capsys):
    out = tmp_path / "table.inc"
    assert ota.main(["--record", str(PROVISIONAL), "--table", str(out)]) == 0
    found = read_record(PROVISIONAL)
    assert out.read_text() == ota.device_table(found["devices"], str(PROVISIONAL), found["compensation"])
    assert out.read_text().startswith(".. written by make ota-table")


def test_table_command_without_a_record_exits_2(tmp_path, capsys):
    out = tmp_path / "table.inc"
    assert ota.main(["--record", str(tmp_path / "none.json"), "--table", str(out)]) == 2
    assert "cannot read the OTA sizing record" in capsys.readouterr().err
    assert not out.exists()
    garbled = write_record(tmp_path, lambda r: r["nbooster"].pop("load"))
    assert ota.main(["--record", str(garbled), "--table", str(out)]) == 2
    assert "nbooster.load" in capsys.readouterr().err
    assert not out.exists()


def deck_params():
    found = {}
    for line in ngspice.bench_text(DECK).splitlines():
        if line.startswith(".param"):
            found |= dict(pair.split("=", 1) for pair in line.split()[1:])
    return found


def number(text):
    scale = {"u": 1e-6, "p": 1e-12}
    text = text.strip("{}")
    if "/" in text:
        top, bottom = text.split("/")
        return number(top) / float(bottom)
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def replica_params(record):
    """Bench parameters that follow the sizing record: replica fingers, their currents and the levels."""
    found = {}
    for name, (group, role) in REPLICAS.items():
        entry = record[group][role]
        found |= {f"{name}_w": entry["w"] / entry["fingers"], f"{name}_l": entry["l"],
                  f"{name}_id": entry["id"] / entry["fingers"]}
    found["fold_drop"] = record["supply"]["vdd"] - record["levels"]["fold"]
    found["sink_top"] = record["levels"]["sink_top"]
    return found


REPLICAS = {"pair": ("main", "pair"), "tail": ("main", "tail"), "source": ("main", "source"),
            "boost": ("pbooster", "source")}


def test_bench_replicas_and_levels_follow_the_record():
    record = json.loads(RECORD.read_text())
    params = deck_params()
    assert number(params["vcmi"]) == record["levels"]["vcmi"]
    assert number(params["vocm"]) == record["levels"]["vocm"]
    for name, value in replica_params(record).items():
        assert number(params[name]) == pytest.approx(value, rel=1e-4), name


def test_committed_bias_block_is_the_generated_one():
    text = BIAS.read_text()
    assert ota.with_bias(text, ota.bias_values(read_record(RECORD))) == text, \
        "benches/ota_bias.inc is stale: run make ota-table"


def test_bias_block_follows_a_changed_record(tmp_path):
    path = write_record(tmp_path, lambda r: r["main"]["source"].update(w=240.0, fingers=40, id=1.2e-3))
    text = ota.with_bias(BIAS.read_text(), ota.bias_values(read_record(path)))
    assert text != BIAS.read_text()
    assert re.search(r"^\.param source_w=6 source_l=\S+ source_id=\{1200u/40\}$", text, re.M)


def test_bench_replica_parameters_are_read_correctly():
    assert number("{400u/24}") == pytest.approx(16.6667e-6, rel=1e-5)
    assert number("5.8") == 5.8 and number("1.6p") == pytest.approx(1.6e-12)
    params = replica_params(json.loads((CASES / "provisional.json").read_text()))
    assert params["pair_w"] == 6.0 and params["tail_id"] == pytest.approx(800e-6 / 48)
    assert params["fold_drop"] == pytest.approx(0.3)


def run_bench(folder, extra="", record=RECORD, edit=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    netlist = OtaCore("ota_core", str(record)).schematic().text("test")
    params = replica_params(json.loads(Path(record).read_text()))
    extra = "".join(f".param {name}={value:.6g}\n" for name, value in params.items()) + extra
    body = ngspice.bench_text(DECK).split("\n", 1)[1].replace("\n.end\n", "\n")
    if edit:
        body = edit(body)
    (folder / "deck.sp").write_text(f"* ota_ac under test\n{ngspice.model_header('tt')}\n.temp 27\n.param vdd=1.8\n"
                                    f"{netlist}{body}{extra}\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1"))
    values = {name: float(value) for name, value in
              re.findall(r"^(\w+)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)", result.stdout, re.M)}
    return result.stdout, values


OPERATING_POINT = """
.control
op
foreach device xpcascode_p.msky130_fd_pr__pfet_01v8 xncascode_p.msky130_fd_pr__nfet_01v8
print @m.xdut.{$device}[gm] @m.xdut.{$device}[gmbs] @m.xdut.{$device}[gds]
print @m.xdut.{$device}[cgs] @m.xdut.{$device}[cgd] @m.xdut.{$device}[cgb]
end
print @m.xdut.xpb_input_out_p.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xnb_input_out_p.msky130_fd_pr__pfet_01v8[gm]
.endc
"""


RECORDS = {"design": RECORD, "provisional": PROVISIONAL}


@pytest.fixture(scope="module")
def tt_runs(tmp_path_factory):
    runs = {}
    for name, record in RECORDS.items():
        log, values = run_bench(tmp_path_factory.mktemp("ota_ac") / name, OPERATING_POINT, record)
        device = {(device, key): abs(float(value)) for device, key, value in
                  re.findall(r"^@m\.xdut\.x(\w+?)\.m\S+\[(\w+)\] = (\S+)", log, re.M)}
        runs[name] = log, values, device
    return runs


@pytest.mark.parametrize("record", RECORDS)
def test_bench_at_tt_meets_the_gain(tt_runs, record):
    log, values, _ = tt_runs[record]
    assert "failed" not in log and not re.search(r"^\s*Error", log, re.M)
    assert min(printed(log, "dc_gain_db")) > 70
    assert all(abs(values[name]) < 1 for name in SWING_WINDOWS)
    assert 60 < values["phase_margin_deg"] < 90


@pytest.mark.parametrize("record", RECORDS)
@pytest.mark.parametrize("booster", ["pbooster", "nbooster"])
def test_booster_lies_between_the_closed_loop_band_and_the_non_dominant_pole(tt_runs, record, booster):
    _, values, _ = tt_runs[record]
    print(f"\n{record}: crossover {values['crossover_hz'] / 1e6:.0f} MHz, {booster} {values[f'{booster}_hz'] / 1e6:.0f} "
          f"MHz peaking {values[f'{booster}_peak_db']:.1f} dB, pole2 {values['pole2_hz'] / 1e6:.0f} MHz")
    assert values["crossover_hz"] < values[f"{booster}_hz"] < values["pole2_hz"]
    assert values[f"{booster}_peak_db"] < 3
    low, high = values[f"{booster}_window_low"], values[f"{booster}_window_high"]
    assert low == pytest.approx(values[f"{booster}_hz"] / values["crossover_hz"], rel=1e-4)
    assert high == pytest.approx(values["pole2_hz"] / values[f"{booster}_hz"], rel=1e-4)
    assert low > 1 and high > 1


@pytest.mark.parametrize("record, booster, cascode, sensing", [
    ("provisional", "pbooster_hz", "pcascode_p", "pb_input_out_p"),
    ("provisional", "nbooster_hz", "ncascode_p", "nb_input_out_p"),
    ("design", "pbooster_hz", "pcascode_p", "pb_input_out_p"),
    ("design", "nbooster_hz", "ncascode_p", "nb_input_out_p")])
def test_booster_bandwidth_agrees_with_gm_over_c(tt_runs, record, booster, cascode, sensing):
    # the cascode follows its gate with gain gm/(gm + gmbs + gds), which bootstraps its gate-source part
    _, values, device = tt_runs[record]
    follow = device[cascode, "gm"] / (device[cascode, "gm"] + device[cascode, "gmbs"] + device[cascode, "gds"])
    capacitor = read_record(RECORDS[record])["compensation"][booster.split("_")[0]]
    load = (device[cascode, "cgd"] + device[cascode, "cgb"] + (1 - follow) * device[cascode, "cgs"]
            + (capacitor.capacitance if capacitor else 0.0))
    estimate = device[sensing, "gm"] * follow / (2 * math.pi * load)
    print(f"\n{booster}: {values[booster] / 1e6:.0f} MHz simulated, {estimate / 1e6:.0f} MHz from gm over C")
    assert values[booster] == pytest.approx(estimate, rel=0.35)


def test_booster_gain_does_not_depend_on_what_drives_the_sensed_node(tmp_path, tt_runs):
    # the fold node driven by a current of its own, the input pair quiet: only the booster reaches its gate
    def probe_fold(body):
        body = body.replace("Isinkprobe 0 xdut.sink_p dc 0 ac 0", "Isinkprobe 0 xdut.sink_p dc 0 ac 0\n"
                            "Ifoldprobe 0 xdut.fold_p dc 0 ac 0")
        return body.replace("alter @isinkprobe[acmag] = 1\n", "alter @isinkprobe[acmag] = 1\n"
                            "alter @ifoldprobe[acmag] = 1\nalter @vdrivep[acmag] = 0\nalter @vdriven[acmag] = 0\n")
    _, values = run_bench(tmp_path, edit=probe_fold)
    assert values["pbooster_hz"] == pytest.approx(tt_runs["design"][1]["pbooster_hz"], rel=0.01)


SWING_WINDOWS = ["vod_mv", "vod_high_mv", "vod_low_mv"]
SWING_GAINS = {"dc_gain_vocm_db": 0.0, "dc_gain_high_db": 0.73, "dc_gain_low_db": -0.73}


def printed(log, name):
    return [float(value) for value in re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)]


def test_gain_is_printed_at_vocm_and_at_both_ends_of_the_swing(tt_runs, tmp_path):
    # each value against a fresh deck that holds its swing from the start
    log, values, _ = tt_runs["design"]
    gains = printed(log, "dc_gain_db")
    assert gains == [values[name] for name in SWING_GAINS]
    corner = ota_op.ngspice.pick(["tt"])[0]
    for name, swing in SWING_GAINS.items():
        alone = ota_op.run_corner(corner, swing, tmp_path / name)["dc_gain_db"]
        assert values[name] == pytest.approx(alone, abs=0.1), name
    assert values["dc_gain_high_db"] < values["dc_gain_vocm_db"]
    assert values["dc_gain_low_db"] < values["dc_gain_vocm_db"]


def held_apart(offset, scale=1.0):
    """The deck with its level sources holding the outputs offset (V) and scale times the swing from their target."""
    def edit(body):
        for side, sign in (("p", "-"), ("n", "+")):
            line = f"Vshift{side} in{side} fb{side} {{vcmi-vocm{sign}swing/2}}"
            assert line in body
            body = body.replace(line, f"Vshift{side} in{side} fb{side} {{vcmi-vocm{sign}({scale}*swing+{offset})/2}}")
        return body
    return edit


@pytest.mark.parametrize("offset, scale, passing", [
    (0.049, 1.0, SWING_WINDOWS), (-0.049, 1.0, SWING_WINDOWS), (0.051, 1.0, []), (-0.051, 1.0, []),
    (-0.055, 1.0, []), (0.0, 1.0671, SWING_WINDOWS), (0.0, 1.0699, ["vod_mv"]), (0.0, 0.9301, ["vod_mv"])])
def test_operating_point_window(tmp_path, offset, scale, passing):
    log, values = run_bench(tmp_path, edit=held_apart(offset, scale))
    for name, swing in zip(SWING_WINDOWS, SWING_GAINS.values()):
        if name in passing:
            assert values[name] == pytest.approx(1000 * (offset + (scale - 1) * swing), abs=0.5), name
        else:
            assert name not in values, name
    assert len(re.findall(r"^\s*meas dc vod\w*_found .* failed!", log, re.M)) == 3 - len(passing)


# operating-point script

NETLIST_TEXT = """* ota_core
.subckt other a b
Xnot_read a b c d sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt ota_core inp inn outp outn vdd vss
Xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5.8 l=1 m=42
Xsource_p fold_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=72
.ends
"""


def test_op_script_reads_the_devices_of_ota_core_only():
    assert ota_op.devices(NETLIST_TEXT) == [("tail", "sky130_fd_pr__nfet_01v8"), ("source_p", "sky130_fd_pr__pfet_01v8")]


def test_op_script_passes_over_the_compensation_capacitors():
    text = NETLIST_TEXT.replace(".ends\n", "Xpb_comp_p pgate_p vss sky130_fd_pr__cap_mim_m3_1 w=8.76 l=8.76\n.ends\n")
    assert ota_op.devices(text) == ota_op.devices(NETLIST_TEXT)
    with pytest.raises(SimulationError, match="unread line"):
        ota_op.devices(text.replace("sky130_fd_pr__cap_mim_m3_1", "nokit_cap"))


@pytest.mark.parametrize("text, message", [
    (NETLIST_TEXT.replace("Xsource_p fold_p", "Rsource_p fold_p"), "unread line"),
    (NETLIST_TEXT.replace("sky130_fd_pr__pfet_01v8 w=6", "nokit_pfet w=6"), "unread line"),
    (NETLIST_TEXT.replace(".subckt ota_core", ".subckt ota_other"), "holds no device"),
])
def test_op_script_refuses_a_netlist_it_cannot_read(text, message):
    with pytest.raises(SimulationError, match=message):
        ota_op.devices(text)


def test_op_script_sets_the_swing_and_drops_the_control_block():
    body = ota_op.circuit(ngspice.bench_text(DECK), 0.73)
    assert ".control" not in body and "meas" not in body
    assert re.search(r"^\.param .*\bswing=0\.73\b", body, re.M)
    with pytest.raises(SimulationError, match="no control block"):
        ota_op.circuit("* title\n.param swing=0\n.end\n", 0.73)
    with pytest.raises(SimulationError, match="on 0 lines"):
        ota_op.circuit("* title\n.param cload=1p\n.control\n.endc\n", 0.73)


@pytest.mark.parametrize("tail, source", [(0.30, 0.25), (0.25, 0.30)])
def test_op_script_puts_the_least_margin_first(tail, source):
    found = ota_op.devices(NETLIST_TEXT)
    values = {"vds_tail": tail, "vdsat_tail": 0.2, "vds_source_p": -source, "vdsat_source_p": -0.2}
    rows = ota_op.margins(values, found)
    assert rows[0][0] == pytest.approx(min(tail, source) - 0.2)
    assert rows[0][1] == ("tail" if tail < source else "source_p")


@pytest.mark.parametrize("margin, status", [(0.0499, 1), (0.0501, 0)])
def test_op_script_fails_a_device_just_under_50_mv(monkeypatch, capsys, margin, status):
    result = {"tail_a": 820e-6, "vod_v": 0.0, "dc_gain_db": 92.5, "vds": {},
              "margins": [(margin, "source_p"), (0.2, "tail")]}
    monkeypatch.setattr(ota_op, "run_corner", lambda corner, swing, folder: result)
    assert ota_op.main(["--corners", "tt"]) == status
    assert ("miss: source_p at tt" in capsys.readouterr().out) == (status == 1)


def test_op_script_that_cannot_run_exits_2(monkeypatch, tmp_path, capsys):
    assert ota_op.main(["--corners", "nokit"]) == 2
    assert "unknown corner nokit" in capsys.readouterr().err
    monkeypatch.setattr(ota_op, "NETLIST", tmp_path / "none.spice")
    assert ota_op.main(["--corners", "tt", "--folder", str(tmp_path)]) == 2
    assert "no netlist" in capsys.readouterr().err


def test_op_script_agrees_with_ota_ac_at_tt(tt_runs, tmp_path):
    # same circuit and models as the bench, so the gain and the tail voltage agree closely
    _, values, _ = tt_runs["design"]
    corner = ota_op.ngspice.pick(["tt"])[0]
    result = ota_op.run_corner(corner, 0.0, tmp_path)
    assert result["dc_gain_db"] == pytest.approx(values["dc_gain_vocm_db"], abs=0.05)
    assert result["vds"]["tail"] == pytest.approx(values["vds_tail"], abs=1e-3)
    assert abs(result["vod_v"]) < 1e-3
    assert result["tail_a"] == pytest.approx(read_record(RECORD)["devices"]["main"]["tail"].id, rel=0.05)


LEVELS_MISS = pytest.mark.xfail(strict=True, reason=(
    "benches/ota_bias.inc holds the fold and sink references at their tt levels at every corner, where the "
    "sizing record moves them with each corner's Vdsat, so the NMOS-cascode booster's tail (ss_cold, under a sink "
    "reference 24 mV above the record's), the PMOS cascode at the high output (ss_cold) and the sources (ff_hot) "
    "keep less than 50 mV; listed as open:miss:bench_levels_at_tt"))


@LEVELS_MISS
@pytest.mark.parametrize("name", ["ss_cold", "ff_hot"])
def test_every_device_keeps_its_margin_in_the_bench_at_the_swing(tmp_path, name):
    corner = ota_op.ngspice.pick([name])[0]
    margins = ota_op.run_corner(corner, 0.73, tmp_path / name)["margins"]
    least = min(margins)
    assert least[0] >= ota_op.MARGIN, f"{least[1]} keeps {1000 * least[0]:.1f} mV at {name}"
