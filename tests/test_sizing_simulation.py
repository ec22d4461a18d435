import json
import math
import sys
from pathlib import Path

import pytest

from kadcell import devices, ngspice, optimise, ota_step_run, sizing
from kadcell.ngspice import SimulationError
from kadcell.ota import read_record

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / ota_step_run.RECORD
sys.path.insert(0, str(ROOT / "design"))

import hand_constants  # noqa: E402

NMOS_MODEL = "sky130_fd_pr__nfet_01v8"
PMOS_MODEL = "sky130_fd_pr__pfet_01v8"


models = ngspice.model_library


parse = ngspice.read


def simulate(text, folder, names, init=()):
    return ngspice.figures(ngspice.run(text, folder, init=init), names)


def instance(name, drain, gate, source, body, model, part):
    return (f"x{name} {drain} {gate} {source} {body} {model} w={part.w / part.fingers:.3f} l={part.l:g} "
            f"m={part.fingers}")


@pytest.fixture(scope="module")
def hand():
    """The hand equations on the record that ota_core and the benches are written from."""
    table, limits = devices.load(), sizing.load_limits()
    design = optimise.start_design(read_record(RECORD))
    results = sizing.evaluate(table, limits, sizing.load_array(), design)
    ops = sizing.operating_points(table, design, "tt")
    return design, results, limits, ops


@pytest.fixture(scope="module")
def schematic_drains(hand, tmp_path_factory):
    """Drain capacitance per um on the fold node and the sink top as the kit gives the schematic's devices,
    which carry no drain areas, at their tt operating point."""
    design, results, limits, _ = hand
    at = hand_constants.hand_points((design, results, limits))
    found = hand_constants.measure(tmp_path_factory.mktemp("drains"), sections=("drain",), at=at)
    return hand_constants.node_allowances(found, "bare")


def flat(tree, path=()):
    if isinstance(tree, dict):
        return {key: value for name, branch in tree.items() for key, value in flat(branch, path + (name,)).items()}
    return {path: tree}


def test_hand_design_is_the_record_in_use(hand):
    # make size adds what it searched, so only the entries that sizing writes are compared
    design, results, _, _ = hand
    written = sizing.record(design, results)
    written.pop("source")
    figures = flat(written.pop("figures"))
    stored = json.loads(RECORD.read_text())
    assert {key: stored.get(key) for key in written} == written
    assert flat(stored["figures"]) == figures


def schematic_poles(design, ops, drains):
    return {"fold_hz": sizing.poles(design, ops, drain_cap=drains["fold"])["fold_hz"],
            "sink_hz": sizing.poles(design, ops, drain_cap=drains["sink"])["sink_hz"]}


def excess_phase_frequency(gm, found_poles, degrees=45.0):
    """Frequency where the hand open-loop phase lies degrees beyond -90, or inf where it never does."""
    phase = lambda frequency: sizing.open_loop(gm, sizing.RECORD_LOAD, found_poles, frequency)[1]
    low, high = 1e6, 1e12
    if phase(high) > -90 - degrees:
        return math.inf
    for _ in range(100):
        middle = math.sqrt(low * high)
        if phase(middle) > -90 - degrees:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# input device

FREQUENCIES = (1e3, 1e5, 1e8)
PAIR_NAMES = ["source_v", "gm_s"] + [f"density_{index}" for index in range(len(FREQUENCIES))] + \
             [f"frequency_{index}" for index in range(len(FREQUENCIES))]


def pair_deck(design, level):
    """One input device with its tt drain current forced from the tail side, its gate at vcmi and its
    drain at the fold level, for .op and .noise."""
    pair = design.parts[("main", "pair")]
    lines = [
        "* input device of the OTA at its hand operating point, tt",
        f".lib \"{models()}\" tt",
        ".temp 27",
        f"vgate g ac_in dc {sizing.VCMI:g}",
        "vac ac_in 0 dc 0 ac 1",
        instance("pair", "d", "g", "s", "0", NMOS_MODEL, pair),
        f"itail s 0 {pair.current:g}",
        "csource s 0 1",
        f"vfold fold 0 {level['fold']:.4f}",
        "lfold fold d 1e9",
        "rload d load 1e4 noisy=0",
        "cload load 0 1",
        ".control",
        "set num_threads=1",
        "op",
        "let source_v = v(s)",
        f"let gm_s = @m.xpair.m{NMOS_MODEL}[gm]",
        "print source_v gm_s",
        "noise v(d) vac dec 1 1e3 1e8",
        "setplot noise1",
    ]
    for index, frequency in enumerate(FREQUENCIES):
        point = round(math.log10(frequency / 1e3))
        lines += [f"let density_{index} = inoise_spectrum[{point}]^2", f"let frequency_{index} = frequency[{point}]",
                  f"print density_{index} frequency_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def pair_run(hand, tmp_path_factory):
    design, results, limits, ops = hand
    folder = tmp_path_factory.mktemp("pair_tt")
    return simulate(pair_deck(design, results["tt"]["levels"]), folder, PAIR_NAMES)


def test_pair_gm_against_op(hand, pair_run, compared):
    design, results, limits, ops = hand
    simulated, calculated = pair_run["gm_s"], results["tt"]["gm_s"]
    compared("gm of one input device", 1e3 * calculated, 1e3 * simulated, "mS", "10 %")
    assert calculated == pytest.approx(simulated, rel=0.10)


def test_pair_source_level_against_op(hand, pair_run, compared):
    # the tail node carries the body effect of the pair, which the table (vsb = 0) does not hold
    design, results, limits, ops = hand
    compared("tail node", results["tt"]["levels"]["tail"], pair_run["source_v"], "V", "15 mV")
    assert results["tt"]["levels"]["tail"] == pytest.approx(pair_run["source_v"], abs=0.015)


@pytest.mark.parametrize("index", range(len(FREQUENCIES)))
def test_pair_noise_density_against_noise(hand, pair_run, index, compared):
    design, results, limits, ops = hand
    frequency = FREQUENCIES[index]
    assert pair_run[f"frequency_{index}"] == pytest.approx(frequency)
    simulated = pair_run[f"density_{index}"]
    calculated = sizing.pair_noise_density(ops, limits.corners["tt"], frequency)
    label = f"{frequency / 1e6:g} MHz" if frequency >= 1e6 else f"{frequency / 1e3:g} kHz"
    compared(f"input noise of one input device at {label}", 1e9 * math.sqrt(calculated),
             1e9 * math.sqrt(simulated), "nV/rtHz", "0.7 to 1.4 in power")
    assert 0.7 < calculated / simulated < 1.4, f"{frequency:g} Hz: hand {calculated:.3e}, .noise {simulated:.3e} V^2/Hz"


# main folded cascode with ideal boosters

OTA_NAMES = ["dc_gain_db", "ugf_hz", "crossover_hz", "fold_v", "sink_v", "output_cm_v", "source_id"]


def folded_cascode_deck(design, level, booster_gains, vbp):
    """Both sides of the main folded cascode from the sizing record, with each booster an ideal amplifier
    of the hand gain, an ideal tail current, the sources biased by a replica finger servoed to the fold
    level and the sinks by an ideal common-mode loop. The differential loop is closed at DC only."""
    parts = design.parts
    source = parts[("main", "source")]
    pbooster, nbooster = booster_gains
    lines = [
        "* main folded cascode of the sizing record with ideal boosters, tt",
        f".lib \"{models()}\" tt",
        ".temp 27",
        "vdd vdd 0 1.8",
        f"vocm vocm 0 {sizing.VOCM:g}",
        f"vref_fold vref_fold 0 {level['fold']:.4f}",
        f"vref_sink vref_sink 0 {level['sink_top']:.4f}",
        f"vpgate pgate0 0 {level['pgate']:.4f}",
        f"vngate ngate0 0 {level['ngate']:.4f}",
        f"itail tail 0 {parts[('main', 'tail')].current:g}",
        f"ireplica replica 0 {source.current / source.fingers:.6e}",
        f"xreplica replica vbp vdd vdd {PMOS_MODEL} w={source.w / source.fingers:.3f} l={source.l:g}",
        "bvbp vbp 0 v = 0.9 + 0.9*tanh(100*(v(replica) - v(vref_fold)))",
        "bcmfb vcmfb 0 v = 0.9 + 0.9*tanh(1000*((v(outp) + v(outn))/2 - v(vocm)))",
    ]
    for side, inp, out in (("p", "inp", "outp"), ("n", "inn", "outn")):
        lines += [
            instance(f"pair{side}", f"fold{side}", inp, "tail", "0", NMOS_MODEL, parts[("main", "pair")]),
            instance(f"source{side}", f"fold{side}", "vbp", "vdd", "vdd", PMOS_MODEL, source),
            instance(f"pcascode{side}", out, f"pgate{side}", f"fold{side}", "vdd", PMOS_MODEL,
                     parts[("main", "pcascode")]),
            instance(f"ncascode{side}", out, f"ngate{side}", f"sink{side}", "0", NMOS_MODEL,
                     parts[("main", "ncascode")]),
            instance(f"sink{side}", f"sink{side}", "vcmfb", "0", "0", NMOS_MODEL, parts[("main", "sink")]),
            f"epbooster{side} pgate{side} pgate0 vref_fold fold{side} {pbooster:.6g}",
            f"enbooster{side} ngate{side} ngate0 vref_sink sink{side} {nbooster:.6g}",
            f"lloop{side} {out} back{side} 1e9",
            f"vshift{side} {inp} back{side} {sizing.VCMI - sizing.VOCM:g}",
            f"cdrive{side} {inp} drive{side} 1",
            f"cload{side} {out} 0 {sizing.RECORD_LOAD:g}",
        ]
    guess = {"fold": level["fold"], "sink": level["sink_top"], "out": sizing.VOCM, "pgate": level["pgate"],
             "ngate": level["ngate"]}
    lines.append(".nodeset " + " ".join(f"v({node}{side})={value:.4f}" for node, value in guess.items()
                                        for side in "pn")
                 + f" v(tail)={level['tail']:.4f} v(vbp)={vbp:.4f}")
    lines += [
        "vdrivep drivep 0 dc 0 ac 0.5",
        "vdriven driven 0 dc 0 ac 0.5 180",
        ".control",
        "set num_threads=1",
        "op",
        "let fold_v = v(foldp)",
        "let sink_v = v(sinkp)",
        "let output_cm_v = (v(outp) + v(outn))/2",
        f"let source_id = @m.xsourcep.m{PMOS_MODEL}[id]",
        "print fold_v sink_v output_cm_v source_id",
        "ac dec 20 1 10g",
        "let gain = -(v(outp) - v(outn))/(v(inp) - v(inn))",
        "meas ac dc_gain_db find vdb(gain) at=1",
        "meas ac ugf_hz when vdb(gain)=0",
        f"meas ac crossover_hz when vdb(gain)={-20 * math.log10(sizing.RECORD_BETA):.4f}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def ota_run(hand, tmp_path_factory):
    design, results, limits, ops = hand
    gain = results["tt"]["gain"]
    gains = (10 ** (gain["pbooster_gain_db"] / 20), 10 ** (gain["nbooster_gain_db"] / 20))
    folder = tmp_path_factory.mktemp("folded_cascode_tt")
    vbp = 1.8 - ops[("main", "source")].vgs
    return simulate(folded_cascode_deck(design, results["tt"]["levels"], gains, vbp), folder, OTA_NAMES)


def test_folded_cascode_sits_at_the_hand_levels(hand, ota_run, compared):
    design, results, limits, ops = hand
    level = results["tt"]["levels"]
    compared("fold node", level["fold"], ota_run["fold_v"], "V", "10 mV")
    compared("sink top", level["sink_top"], ota_run["sink_v"], "V", "10 mV")
    assert ota_run["fold_v"] == pytest.approx(level["fold"], abs=0.01)
    assert ota_run["sink_v"] == pytest.approx(level["sink_top"], abs=0.01)
    assert ota_run["output_cm_v"] == pytest.approx(sizing.VOCM, abs=0.01)
    assert abs(ota_run["source_id"]) == pytest.approx(design.parts[("main", "source")].current, rel=0.02)


def test_dc_gain_against_ac(hand, ota_run, compared):
    # 3 dB either way: a factor of 2 in gain is 6 dB
    design, results, limits, ops = hand
    compared("dc gain, ideal boosters", results["tt"]["gain"]["dc_gain_db"], ota_run["dc_gain_db"], "dB", "3 dB")
    assert results["tt"]["gain"]["dc_gain_db"] == pytest.approx(ota_run["dc_gain_db"], abs=3.0)


def test_unity_gain_against_ac(hand, ota_run, schematic_drains, compared):
    design, results, limits, ops = hand
    found_poles = schematic_poles(design, ops, schematic_drains)
    gm = results["tt"]["gm_s"]
    calculated = sizing.loop_unity_gain(gm, sizing.RECORD_BETA, sizing.RECORD_LOAD, found_poles)
    product = sizing.bandwidth_product(gm, sizing.RECORD_LOAD)
    compared("loop unity gain at beta 0.19, ideal boosters", calculated / 1e6, ota_run["crossover_hz"] / 1e6,
             "MHz", "25 %")
    compared("gm/(2 pi 1.6 pF) against the 0 dB crossing, ideal boosters", product / 1e6, ota_run["ugf_hz"] / 1e6,
             "MHz", "25 %")
    assert calculated == pytest.approx(ota_run["crossover_hz"], rel=0.25)
    assert product == pytest.approx(ota_run["ugf_hz"], rel=0.25)


# ota_ac on the ota_core schematic

BENCH = ROOT / "benches" / "ota_ac.sp"
NETLIST = ROOT / "netlists" / "ota_core.spice"
BENCH_NAMES = ["dc_gain_vocm_db", "crossover_hz", "phase_margin_deg", "ugf_hz", "vod_mv", "pole2_hz"]


def bench_deck():
    """The ota_ac testbench at tt as signoff runs it on the schematic: models, corner, supply, the
    netlist that make views writes from the sizing record, and the deck without its title line."""
    body = ngspice.bench_text(BENCH).split("\n", 1)[1]
    return "\n".join(["* ota_ac on the ota_core schematic, tt", f".lib \"{models()}\" tt", ".temp 27",
                      ".param vdd=1.8", NETLIST.read_text(), body])


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota_ac_tt")
    return simulate(bench_deck(), folder, BENCH_NAMES, init=["set ngbehavior=hsa"])


def test_bench_follows_the_hand_levels(hand):
    design, results, limits, ops = hand
    params = {}
    for line in ngspice.bench_text(BENCH).splitlines():
        if line.startswith(".param"):
            params.update(pair.split("=") for pair in line.split()[1:])
    level = results["tt"]["levels"]
    assert 1.8 - float(params["fold_drop"]) == pytest.approx(level["fold"], abs=0.001)
    assert float(params["sink_top"]) == pytest.approx(level["sink_top"], abs=0.001)
    assert 1.8 - float(params["boost_drop"]) == pytest.approx(level["boost_fold"], abs=0.001)
    assert float(params["casc_shift"]) == pytest.approx(level["vbp_boost"] - level["vbp_casc_boost"], abs=0.001)


@pytest.fixture(scope="module")
def loaded_sink_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota_ac_tt_sink")
    deck = bench_deck().replace("\n.control", "\ncsinkp xdut.sink_p 0 1p\ncsinkn xdut.sink_n 0 1p\n.control", 1)
    return simulate(deck, folder, BENCH_NAMES, init=["set ngbehavior=hsa"])


def test_dc_gain_against_ota_ac(hand, bench_run, compared):
    design, results, limits, ops = hand
    assert abs(bench_run["vod_mv"]) < 1
    compared("dc gain", results["tt"]["gain"]["dc_gain_db"], bench_run["dc_gain_vocm_db"], "dB", "3 dB")
    assert results["tt"]["gain"]["dc_gain_db"] == pytest.approx(bench_run["dc_gain_vocm_db"], abs=3.0)


def test_unity_gain_against_ota_ac(hand, bench_run, schematic_drains, compared):
    # the loop's unity gain at beta 0.19 is the bench's crossover
    design, results, limits, ops = hand
    found_poles = schematic_poles(design, ops, schematic_drains)
    calculated = sizing.loop_unity_gain(results["tt"]["gm_s"], sizing.RECORD_BETA, sizing.RECORD_LOAD, found_poles)
    compared("loop unity gain at beta 0.19", calculated / 1e6, bench_run["crossover_hz"] / 1e6, "MHz", "25 %")
    assert calculated == pytest.approx(bench_run["crossover_hz"], rel=0.25)


def test_phase_margin_against_ota_ac(hand, bench_run, schematic_drains, compared):
    design, results, limits, ops = hand
    found_poles = schematic_poles(design, ops, schematic_drains)
    calculated = sizing.phase_margin(results["tt"]["gm_s"], sizing.RECORD_BETA, sizing.RECORD_LOAD, found_poles)
    compared("phase margin at beta 0.19", calculated, bench_run["phase_margin_deg"], "deg", "5 deg")
    assert calculated == pytest.approx(bench_run["phase_margin_deg"], abs=5.0)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="on the record of make size the hand fold pole (gm of the PMOS cascode over the fold "
                          "node's capacitance) reads 2140 MHz at tt against the 1571 MHz of ota_ac's pole2_hz, "
                          "36 % over; listed as open:miss:hand_fold_pole")
def test_fold_pole_against_ota_ac(hand, bench_run, schematic_drains, compared):
    # with every booster output held, a single fold pole gives its 45 degrees at pole2_hz
    design, results, limits, ops = hand
    calculated = schematic_poles(design, ops, schematic_drains)["fold_hz"]
    compared("fold pole against pole2_hz", calculated / 1e6, bench_run["pole2_hz"] / 1e6, "MHz", "25 %")
    assert calculated == pytest.approx(bench_run["pole2_hz"], rel=0.25)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the hand phase counts the sink top as a pole of the signal path, and 1 pF more on "
                          "the sink nodes of ota_ac moves pole2_hz by 0.3 %; listed as open:miss:hand_sink_pole")
def test_second_pole_against_ota_ac(hand, bench_run, schematic_drains, compared):
    design, results, limits, ops = hand
    calculated = excess_phase_frequency(results["tt"]["gm_s"], schematic_poles(design, ops, schematic_drains))
    compared("45 degrees of excess phase against pole2_hz", calculated / 1e6, bench_run["pole2_hz"] / 1e6, "MHz",
             "25 %")
    assert calculated == pytest.approx(bench_run["pole2_hz"], rel=0.25)


def test_sink_top_is_no_pole_of_the_signal_path(bench_run, loaded_sink_run, compared):
    compared("pole2_hz with 1 pF more on each sink node", bench_run["pole2_hz"] / 1e6,
             loaded_sink_run["pole2_hz"] / 1e6, "MHz", "2 %", names=("ota_ac", "loaded"))
    assert loaded_sink_run["pole2_hz"] == pytest.approx(bench_run["pole2_hz"], rel=0.02)


# the checks themselves

def test_parse_reads_ngspice_columns():
    values = parse("dc_gain_db          =  9.252880e+01\nugf_hz = 5.9e8\n", ["dc_gain_db", "ugf_hz"])
    assert values == {"dc_gain_db": 92.5288, "ugf_hz": 5.9e8}


@pytest.mark.parametrize("text, message", [
    ("dc_gain_db = 92\n", "1 figures missing, first ugf_hz"),
    ("", "2 figures missing"),
    ("dc_gain_db = 92\nugf_hz = 5e8\nugf_hz = 5e8\n", "printed twice"),
    ("dc_gain_db = 92\nugf_hz = failed\n", "ngspice reported"),
    ("dc_gain_db = 9.2e\nugf_hz = 5e8\n", "garbled figure"),
    ("dc_gain_db = 92\nugf_hz = 1e999\n", "ugf_hz is inf"),
    ("Error: no such vector gain\ndc_gain_db = 92\nugf_hz = 5e8\n", "ngspice reported"),
])
def test_parse_fails_on_missing_or_garbled_output(text, message):
    with pytest.raises(SimulationError, match=message):
        parse(text, ["dc_gain_db", "ugf_hz"])


def test_a_deck_that_cannot_run_fails(tmp_path):
    with pytest.raises(SimulationError):
        simulate("* broken\nx1 a b nosuchcell\n.end\n", tmp_path, ["gm_s"])


def test_excess_phase_frequency_finds_a_single_pole():
    gm = 6e-3
    assert excess_phase_frequency(gm, {"fold_hz": 5e8}) == pytest.approx(5e8, rel=1e-6)
    assert excess_phase_frequency(gm, {}) == math.inf


# the constants script

def made_points():
    parts = {
        "pair": sizing.Part(sizing.NMOS, 0.5, 400e-6, 3.0, 24, 132.0),
        "source": sizing.Part(sizing.PMOS, 2.0, 550e-6, 1.3, 72, 432.0),
        "sink": sizing.Part(sizing.NMOS, 1.0, 150e-6, 1.5, 18, 97.2),
    }
    ends = {"pair": (1.48, 0.24), "source": (1.48, 1.8), "sink": (0.19, 0.0)}
    return {role: {"part": part, "finger": round(part.w / part.fingers, 3), "drain": ends[role][0],
                   "source": ends[role][1]} for role, part in parts.items()}


@pytest.mark.parametrize("sections", [hand_constants.SECTIONS, ("body",), ("flicker",), ("drain",)])
def test_constants_deck_prints_every_figure_it_reads(sections):
    text = hand_constants.deck(made_points(), 1.8, sections, library="models.lib")
    lets = {line.split()[1] for line in text.splitlines() if line.startswith("let ")}
    printed = {word for line in text.splitlines() if line.startswith("print ") for word in line.split()[1:]}
    names = hand_constants.expected_names(sections)
    assert names and len(set(names)) == len(names)
    assert set(names) <= lets & printed


@pytest.mark.parametrize("sense", [1, -1])
def test_body_coefficient_recovers_k(sense):
    terms = [math.sqrt(sizing.BODY_PHI + vsb) - math.sqrt(sizing.BODY_PHI) for vsb in hand_constants.BODY_VSB]
    gates = [0.9 + sense * 0.41 * term for term in terms]
    assert hand_constants.body_coefficient(gates) == pytest.approx(0.41)


def test_body_coefficient_needs_every_body_level():
    with pytest.raises(SimulationError, match="gate voltages"):
        hand_constants.body_coefficient([0.7, 0.72])


def test_flicker_exponent_reads_the_slope():
    assert hand_constants.flicker_exponent(1e-12, 1e-12 * 10 ** -0.84) == pytest.approx(0.84)
    assert hand_constants.flicker_exponent(1e-12 * 10 ** -0.84, 1e-12) == pytest.approx(-0.84)


@pytest.mark.parametrize("low, high", [(0.0, 1e-13), (1e-13, 0.0), (-1e-12, 1e-13), (1e-12, -1e-13)])
def test_flicker_exponent_refuses_a_density_that_is_not_positive(low, high):
    with pytest.raises(SimulationError, match="not both positive"):
        hand_constants.flicker_exponent(low, high)


@pytest.mark.parametrize("offset", [1.001e-3, -1.001e-3])
def test_servo_level_just_past_its_tolerance_fails(offset):
    hand_constants.check_level("main.pair", 1.482 + 0.999e-3 * math.copysign(1, offset), 1.482)
    with pytest.raises(SimulationError, match="servo left the drain"):
        hand_constants.check_level("main.pair", 1.482 + offset, 1.482)


def test_noise_point_off_its_frequency_fails():
    hand_constants.check_frequency("main.pair", 1e3, 1e3)
    with pytest.raises(SimulationError, match="noise point"):
        hand_constants.check_frequency("main.pair", 1.001e3, 1e3)


@pytest.mark.parametrize("pair, source", [(1e-15, 3e-15), (3e-15, 1e-15)])
def test_node_allowance_is_weighted_by_width(pair, source):
    points = made_points()
    found = {"points": points, "drain_cap": {("pair", "bare"): pair, ("source", "bare"): source,
                                             ("sink", "bare"): 2e-15}}
    widths = points["pair"]["part"].w, points["source"]["part"].w
    allowances = hand_constants.node_allowances(found)
    assert allowances["fold"] == pytest.approx((pair * widths[0] + source * widths[1]) / sum(widths))
    assert allowances["sink"] == pytest.approx(2e-15)


def constants_output(points, change=None):
    values = {}
    for role, point in points.items():
        values[f"parts_{role}"] = 6e-16
        for variant in hand_constants.VARIANTS:
            values[f"level_{role}_{variant}"] = point["drain"]
            values[f"cap_{role}_{variant}"] = 4e-15
    values.update(change or {})
    return "".join(f"{name} = {value:.6e}\n" for name, value in values.items())


@pytest.mark.parametrize("change, message", [
    ({}, None),
    ({"cap_source_bare": -4e-15}, "not positive"),
    ({"level_sink_junction": 0.3}, "servo left the drain"),
])
def test_constants_judge_what_ngspice_printed(monkeypatch, tmp_path, change, message):
    points = made_points()
    monkeypatch.setattr(hand_constants, "hand_points", lambda: (points, 1.8))
    monkeypatch.setattr(hand_constants.ngspice, "run",
                        lambda text, folder, name: constants_output(points, change))
    if message is None:
        found = hand_constants.measure(tmp_path, ("drain",), library="models.lib")
        assert found["drain_cap"][("pair", "bare")] == pytest.approx(4e-15 / points["pair"]["finger"])
        return
    with pytest.raises(SimulationError, match=message):
        hand_constants.measure(tmp_path, ("drain",), library="models.lib")


def test_constants_with_a_figure_missing_fail(monkeypatch, tmp_path):
    points = made_points()
    monkeypatch.setattr(hand_constants, "hand_points", lambda: (points, 1.8))
    text = "".join(line + "\n" for line in constants_output(points).splitlines() if "cap_pair_bare" not in line)
    monkeypatch.setattr(hand_constants.ngspice, "run", lambda *args: text)
    with pytest.raises(SimulationError, match="missing, first cap_pair_bare"):
        hand_constants.measure(tmp_path, ("drain",), library="models.lib")


def test_constants_take_the_points_of_a_given_design(hand):
    # sources of another length than the record's, so the points cannot be the hand sizing's by chance
    design, _, limits, _ = hand
    params = optimise.start_params(read_record(RECORD))
    length = next(length for length in optimise.LENGTHS["source_l"] if length != params["source_l"])
    other = optimise.design_from(params | {"source_l": length}, design)
    results = sizing.evaluate(devices.load(), limits, sizing.load_array(), other)
    points, vdd = hand_constants.hand_points((other, results, limits))
    assert points["source"]["part"] == other.parts[("main", "source")]
    assert points["source"]["part"].l == length
    assert points["pair"]["drain"] == results["tt"]["levels"]["fold"]
    assert vdd == limits.corners["tt"].vdd


def test_constants_refuse_an_unknown_section(tmp_path):
    with pytest.raises(SimulationError, match="unknown section"):
        hand_constants.measure(tmp_path, ("nokit",))


def test_constants_script_that_cannot_run_exits_2(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert hand_constants.main(["--folder", str(tmp_path), "--only", "drain"]) == 2
    assert "PDK_ROOT" in capsys.readouterr().err


# booster noise in the amplify connection

@pytest.fixture(scope="module")
def step_run(tmp_path_factory):
    """ota_step at tt on the record in use, as signoff runs it."""
    corner = ngspice.pick(["tt"])[0]
    folder = tmp_path_factory.mktemp("ota_step_tt")
    figures = ota_step_run.run_corner("ota_step", ROOT / ota_step_run.RECORD, corner, folder)
    return {name: values[0] for name, values in figures.items()}


def test_device_shares_add_up_to_the_total(step_run):
    shares = [step_run[f"{group}_noise_uv"] for group in ("main", "pbooster", "nbooster", "rest")]
    assert math.sqrt(sum(share ** 2 for share in shares)) == pytest.approx(step_run["ota_noise_uv"], rel=0.01)


# each booster with the drain capacitance of the node it holds, as the pole comparisons take it
HELD_NODE = {"pbooster": "fold", "nbooster": "sink"}


def schematic_booster_noise(design, ops, corner, limits, drains, group):
    drain_cap = drains[HELD_NODE[group]]
    return sizing.noise_budget(design, ops, corner, sizing.load_array(), limits, drain_cap=drain_cap)[0][f"{group}_uv"]


@pytest.mark.parametrize("group", ["pbooster", "nbooster"])
def test_booster_noise_against_noise(hand, step_run, schematic_drains, group, compared):
    # 0.6 to 1.6 catches a factor of 2 either way
    design, results, limits, ops = hand
    calculated = schematic_booster_noise(design, ops, limits.corners["tt"], limits, schematic_drains, group)
    simulated = step_run[f"{group}_noise_uv"]
    compared(f"{group} noise, ota_step at tt", calculated, simulated, "uV", "0.6 to 1.6",
             names=("hand", "ota_step"))
    assert 0.6 < calculated / simulated < 1.6


# booster output current to the stage output

TRANSFER_FREQUENCY = 1e6
TRANSFER_PROBES = "Ipbprobe xdut.pgate_p 0 dc 0 ac 0\nInbprobe 0 xdut.ngate_p dc 0 ac 0"
TRANSFER_CONTROL = """alter @vdiff[acmag] = 0
alter @ipbprobe[acmag] = 1
ac lin 1 {frequency:g} {frequency:g}
let pbooster_v_per_a = mag(v(outp) - v(outn))
print pbooster_v_per_a
alter @ipbprobe[acmag] = 0
alter @inbprobe[acmag] = 1
ac lin 1 {frequency:g} {frequency:g}
let nbooster_v_per_a = mag(v(outp) - v(outn))
print nbooster_v_per_a
.endc
.end
"""


@pytest.fixture(scope="module")
def transfer_run(tmp_path_factory):
    """ota_step at tt with an AC current into the output of each booster of side p, the stage input quiet:
    the differential output per ampere, which the hand gives as the transfer per volt over the booster's gm."""
    corner = ngspice.pick(["tt"])[0]
    folder = tmp_path_factory.mktemp("booster_transfer_tt")
    record = ROOT / ota_step_run.RECORD
    (folder / f"{ota_step_run.CORE}.spice").write_text(ota_step_run.core_netlist(record))
    text = ota_step_run.deck("ota_step", corner)
    (folder / "cells.spice").write_text("".join(ota_step_run.cell_netlists(text).values()))

    # the bench's own operating point and common-mode hold, then the probes in place of its analyses
    marker = "\nac lin 1 1k 1k\n"
    if text.count(marker) != 1:
        raise SimulationError("ota_step no longer starts its analyses where the probe deck cuts it")
    text = text.split(marker)[0].replace("\n.control", f"\n{TRANSFER_PROBES}\n.control", 1)
    text += "\n" + TRANSFER_CONTROL.format(frequency=TRANSFER_FREQUENCY)
    output = ngspice.run(text, folder, "transfer", init=["set ngbehavior=hsa"])
    return ngspice.figures(output, ["pbooster_v_per_a", "nbooster_v_per_a"])


@pytest.mark.parametrize("group", ["pbooster", "nbooster"])
def test_booster_transfer_against_ota_step(hand, transfer_run, schematic_drains, group, compared):
    design, results, limits, ops = hand
    corner, node = limits.corners["tt"], HELD_NODE[group]
    drain_cap = schematic_drains[node]
    _, settle, _ = sizing.noise_budget(design, ops, corner, sizing.load_array(), limits, drain_cap=drain_cap)
    found_poles = sizing.poles(design, ops, drain_cap)
    bandwidth = sizing.booster_bandwidth(design, ops, results["tt"]["levels"], corner, group, drain_cap)
    conductance, capacitance = sizing.held_nodes(design, ops, results["tt"]["levels"], drain_cap)[node]
    output = sizing.booster_transfer(conductance, capacitance, ops[("main", "pair")].gm, settle["beta"],
                                     settle["load_f"], found_poles, bandwidth, found_poles[f"{node}_hz"],
                                     TRANSFER_FREQUENCY)
    calculated = abs(output) / ops[(group, "input")].gm
    simulated = transfer_run[f"{group}_v_per_a"]
    compared(f"{group} output current to the stage output at 1 MHz", calculated, simulated, "V/A", "0.6 to 1.6",
             names=("hand", "ota_step"))
    assert 0.6 < calculated / simulated < 1.6


# booster unity gain at the corners

AC_CORNERS = ("tt", "ss_cold", "ff_hot")


@pytest.fixture(scope="module")
def ac_corners(tmp_path_factory):
    """ota_ac on the record in use at each corner, as signoff runs it."""
    found = {}
    for corner in ngspice.pick(list(AC_CORNERS)):
        folder = tmp_path_factory.mktemp(f"ota_ac_{corner['name']}")
        figures = ota_step_run.run_corner("ota_ac", ROOT / ota_step_run.RECORD, corner, folder)
        found[corner["name"]] = {name: values[0] for name, values in figures.items()}
    return found


@pytest.mark.parametrize("corner", AC_CORNERS)
@pytest.mark.parametrize("group", ["pbooster", "nbooster"])
def test_booster_bandwidth_against_ota_ac(hand, ac_corners, schematic_drains, group, corner, compared):
    # the drain capacitance is measured at tt and taken at every corner; 0.6 to 1.6 catches a factor of 2
    design, results, limits, ops = hand
    corner_ops = sizing.operating_points(devices.load(), design, corner)
    calculated = sizing.booster_bandwidth(design, corner_ops, results[corner]["levels"], limits.corners[corner],
                                          group, drain_cap=schematic_drains[HELD_NODE[group]])
    simulated = ac_corners[corner][f"{group}_hz"]
    compared(f"{group} unity gain at {corner}", calculated / 1e6, simulated / 1e6, "MHz", "0.6 to 1.6",
             names=("hand", "ota_ac"))
    assert 0.6 < calculated / simulated < 1.6
