import csv
import json
import re
from dataclasses import replace
from pathlib import Path

import pytest

from kadcell import ngspice, optimise, ota_step_run, sizing
from kadcell.optimise import Outcome, Score, TrialError
from kadcell.ota import RecordError, bias_values, read_record, with_bias
from kadcell.sizing import Margin

ROOT = Path(__file__).resolve().parents[1]
START = ROOT / "design" / "ota_start.json"
BIAS = ROOT / "benches" / "ota_bias.inc"
AC_LOG = ROOT / "tests" / "cases" / "ota_step" / "ota_ac_tt_log.txt"
CORNERS = optimise.CORNERS
LIMITS = optimise.row_limits()
START_PARAMS = optimise.start_params(read_record(START))
# just past a limit, in the limit's own unit
STEP = 1e-6

STEP_FIGURES = {"full_settle_ns": 12.0, "small_settle_ns": 9.0, "residue_error_pct": 0.1,
                "small_undershoot_pct": 0.01, "noise_total_uv": 120.0, "core_ma": 2.1}
AC_FIGURES = {"dc_gain_vocm_db": 88.0, "dc_gain_high_db": 86.0, "dc_gain_low_db": 86.0, "vod_mv": 0.5,
              "vod_high_mv": 2.0, "vod_low_mv": -2.0, "pbooster_window_low": 2.0, "pbooster_window_high": 3.0,
              "nbooster_window_low": 2.0, "nbooster_window_high": 3.0}


def figures(changed=()):
    """Figures of every run, each a value that meets its limit, with (corner, name): value changed (None
    leaves the figure out)."""
    found = {}
    for corner in CORNERS:
        found[("ota_step", corner)] = {name: [value] for name, value in STEP_FIGURES.items()}
        found[("ota_ac", corner)] = {name: [value] for name, value in AC_FIGURES.items()}
    for (corner, name), value in dict(changed).items():
        run = found[("ota_step" if name in STEP_FIGURES else "ota_ac", corner)]
        if value is None:
            del run[name]
        else:
            run[name] = [value]
    return found


def hand(rows=(), ratio=1.2):
    """Hand headroom rows with room to spare at every corner, rows added at ss_cold, and the source ratio."""
    spare = [Margin("main", "tail", "main.tail", 0.3, 0.15),
             Margin("main", "sink and ncascode at output low", "main.sink+main.ncascode", 0.5, 0.3, 0.0)]
    return {"headroom": {corner: spare + (list(rows) if corner == "ss_cold" else []) for corner in CORNERS},
            "source_ratio": ratio}


def scored(number, settle=12.0, noise=120.0, core=2.1, changed=()):
    changes = {(corner, name): value for corner in CORNERS
               for name, value in (("full_settle_ns", settle), ("noise_total_uv", noise), ("core_ma", core))}
    found = figures({**changes, **dict(changed)})
    return Outcome(number, "search", dict(START_PARAMS), found=found, score=optimise.score(found, hand(), LIMITS))


def missed(result):
    return [miss.split()[0] for miss in result.misses]


def runner(changed=(), reasons=None):
    """A stand-in for one ngspice run and its reading: the figures of figures(changed), or a reason."""
    reasons = reasons or {}

    def run(job):
        bench, corner, folder = job
        if (bench, corner) in reasons:
            return bench, corner, None, reasons[(bench, corner)]
        return bench, corner, figures(changed)[(bench, corner)], None
    return run


@pytest.fixture(scope="module")
def context(tmp_path_factory):
    return optimise.load_context(START, tmp_path_factory.mktemp("size"), 2)


# the seeded study

def fake_outcome(trial):
    """Trials 5 and 9 fail; the others complete with figures and constraints that follow their params."""
    params = dict(trial.params)
    if trial.number in (5, 9):
        return Outcome(trial.number, "search", params, reason="ngspice did not finish cleanly (exit 1)")
    settle = 10 + params["pair_w"] / 40
    noise = 100 + params["tail_ua"] / 30
    result = Score(figures={"settle": ("tt", settle), "noise": ("ss_cold", noise)},
                   constraints={"settle": (settle - 16.5) / 16.5, "core": (params["tail_ua"] - 850) / 850})
    return Outcome(trial.number, "search", params, score=result)


def asked(seed):
    study = optimise.new_study(seed)
    study.enqueue_trial(optimise.rounded(START_PARAMS))
    found = []
    for count in (14, 6):
        batch = [study.ask(optimise.distributions()) for _ in range(count)]
        for trial in batch:
            optimise.tell(study, trial, fake_outcome(trial))
        found += [dict(trial.params) for trial in batch]
    return found, study


def test_same_seed_gives_the_same_trials_and_another_seed_others():
    first, study = asked(11)
    again, _ = asked(11)
    other, _ = asked(12)
    assert len(first) == 20
    assert first == again
    assert first[0] == other[0] == optimise.rounded(START_PARAMS)
    assert all(mine != theirs for mine, theirs in zip(first[1:], other[1:]))
    states = [trial.state.name for trial in study.trials]
    assert [number for number, state in enumerate(states) if state == "FAIL"] == [5, 9]
    # the first batch completes the startup trials, so TPE asks the second
    assert states[:14].count("COMPLETE") == optimise.STARTUP_TRIALS
    assert study.trials[5].user_attrs["reason"].startswith("ngspice") and study.trials[5].values is None
    assert set(study.trials[0].constraints) == {"settle", "core"}


# a run or a figure that cannot be read

def test_a_missing_figure_fails_the_score():
    found = figures()
    del found[("ota_step", "ff_hot")]["noise_total_uv"]
    with pytest.raises(TrialError, match="ota_step at ff_hot printed no noise_total_uv"):
        optimise.score(found, hand(), LIMITS)
    found = figures()
    del found[("ota_ac", "ss_cold")]
    with pytest.raises(TrialError, match="no ota_ac figures at ss_cold"):
        optimise.score(found, hand(), LIMITS)
    with pytest.raises(TrialError, match="dc_gain_low_db is nan"):
        optimise.score(figures({("tt", "dc_gain_low_db"): float("nan")}), hand(), LIMITS)


def test_the_ota_ac_log_is_read_and_a_garbled_one_refused(tmp_path):
    log = AC_LOG.read_text()
    assert optimise.read_run("ota_ac", tmp_path, log)["dc_gain_vocm_db"] == [88.84538]
    garbled = re.sub(r"^dc_gain_high_db = .*$", "dc_gain_high_db = 8.67.2", log, flags=re.M)
    with pytest.raises(TrialError, match="garbled figure"):
        optimise.read_run("ota_ac", tmp_path, garbled)
    with pytest.raises(TrialError, match="missing, first pbooster_window_low"):
        optimise.read_run("ota_ac", tmp_path, re.sub(r"^pbooster_window_low = .*\n", "", log, flags=re.M))
    with pytest.raises(TrialError, match="ngspice reported"):
        optimise.read_run("ota_ac", tmp_path, log + "Error: no such vector gain_db\n")


def test_an_ota_step_folder_without_a_log_fails(tmp_path):
    with pytest.raises(TrialError, match="post script benches/ota_step.py exited with 2"):
        optimise.read_run("ota_step", tmp_path, "")


def test_a_run_with_a_reason_fails_the_trial(context, tmp_path):
    from optuna.trial import TrialState
    reason = "ngspice in ota_ac/ss_cold did not finish cleanly (exit 1)"
    study = optimise.new_study()
    study.enqueue_trial(optimise.rounded(START_PARAMS))
    trial = study.ask(optimise.distributions())
    outcome = Outcome(trial.number, "start", dict(trial.params))
    optimise.run_all(replace(context, base=tmp_path, runner=runner(reasons={("ota_ac", "ss_cold"): reason})),
                     [outcome])
    assert outcome.score is None and not outcome.complete
    assert outcome.reason == reason
    optimise.tell(study, trial, outcome)
    assert study.trials[0].state == TrialState.FAIL and study.trials[0].values is None
    assert study.trials[0].user_attrs["reason"] == reason


def test_a_run_without_a_figure_fails_the_trial(context, tmp_path):
    outcome = Outcome(1, "search", dict(START_PARAMS))
    optimise.run_all(replace(context, base=tmp_path, runner=runner({("ff_hot", "noise_total_uv"): None})), [outcome])
    assert not outcome.complete and outcome.reason == "ota_step at ff_hot printed no noise_total_uv"


def test_a_complete_trial_is_told_its_figures_and_constraints(context, tmp_path):
    study = optimise.new_study()
    study.enqueue_trial(optimise.rounded(START_PARAMS))
    trial = study.ask(optimise.distributions())
    outcome = Outcome(trial.number, "search", dict(trial.params))
    optimise.run_all(replace(context, base=tmp_path, runner=runner({("tt", "full_settle_ns"): 13.0})), [outcome])
    assert outcome.complete, outcome.reason
    optimise.tell(study, trial, outcome)
    assert study.trials[0].values == [13.0, 120.0]
    assert set(study.trials[0].constraints) == set(outcome.score.constraints)


BROKEN = {
    "unknown_subcircuit": "* broken\nX1 a 0 nosuchcell\nR1 a 0 1k\n.control\nop\n.endc\n.end\n",
    "syntax_error": "* broken\nR1 a 0\nV1 a 0 dc 1 foo=\n.control\nop\n.endc\n.end\n",
    "no_log": "* log removed\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nshell rm -f run.log\n.endc\n.end\n",
}


@pytest.mark.parametrize("name", BROKEN)
def test_a_broken_run_fails(tmp_path, name):
    (tmp_path / "deck.sp").write_text(BROKEN[name])
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(TrialError, match="left no log" if name == "no_log" else r"did not finish cleanly \(exit 1\)"):
        optimise.simulate(tmp_path, timeout=60)


def test_a_run_that_fails_is_returned_with_its_reason(tmp_path, monkeypatch):
    def simulate(folder):
        raise TrialError(f"ngspice in {folder} did not finish cleanly (exit 1)")
    monkeypatch.setattr(optimise, "simulate", simulate)
    assert optimise.execute(("ota_ac", "tt", tmp_path)) == (
        "ota_ac", "tt", None, f"ngspice in {tmp_path} did not finish cleanly (exit 1)")


# each constraint at and just past its limit

def test_rows_are_read_from_the_signoff_configuration():
    assert LIMITS == {"settling_ota_step": 16.5, "settling_ota_step_residue": 1.0,
                      "settling_small_undershoot": 1.0, "noise_ota_step": 135.0}


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "settling_ota_step"\nmax = 16.5\n', "has no row settling_ota_step_residue"),
    ('[[spec]]\nname = "settling_ota_step"\nmax = "16.5"\n', "row settling_ota_step has no numeric limit"),
    ('[[spec]]\nname = "noise_ota_step"\nmax = true\n', "row noise_ota_step has no numeric limit"),
    ('[[spec]\n', "cannot read the rows"),
])
def test_a_configuration_without_a_numeric_row_is_refused(tmp_path, text, message):
    path = tmp_path / "frontend.toml"
    path.write_text(text)
    with pytest.raises(TrialError, match=message):
        optimise.row_limits(path)


# name, figure changed at ss_cold, limit, and the side past it; the rows' limits as row_limits reads them
EDGES = [
    ("settle", "full_settle_ns", LIMITS["settling_ota_step"], 1),
    ("residue", "residue_error_pct", LIMITS["settling_ota_step_residue"], 1),
    ("undershoot", "small_undershoot_pct", LIMITS["settling_small_undershoot"], 1),
    ("noise", "noise_total_uv", LIMITS["noise_ota_step"], 1),
    ("core", "core_ma", 2.2, 1),
    ("offset", "vod_high_mv", 50.0, 1),
    ("offset", "vod_low_mv", -50.0, -1),
    ("gain", "dc_gain_low_db", 75.0, -1),
]


@pytest.mark.parametrize("name, figure, limit, side", EDGES)
def test_a_figure_at_its_limit_passes_and_just_past_misses(name, figure, limit, side):
    at = optimise.score(figures({("ss_cold", figure): limit}), hand(), LIMITS)
    assert at.misses == [] and at.constraints[name] <= 0
    past = optimise.score(figures({("ss_cold", figure): limit + side * STEP}), hand(), LIMITS)
    assert missed(past) == [name] and past.constraints[name] > 0
    assert past.figures[name][0] == "ss_cold" and "at ss_cold" in past.misses[0]


@pytest.mark.parametrize("figure", optimise.WINDOWS)
def test_a_window_ratio_must_exceed_one(figure):
    above = optimise.score(figures({("ss_cold", figure): 1.0 + STEP}), hand(), LIMITS)
    assert above.misses == [] and above.constraints["window"] < 0
    for value in (1.0, 1.0 - STEP):
        result = optimise.score(figures({("ss_cold", figure): value}), hand(), LIMITS)
        assert missed(result) == ["window"] and result.constraints["window"] > 0
        assert result.figures["window"] == ("ss_cold", value)


def test_headroom_at_each_rows_own_requirement_passes_and_just_below_misses():
    single, series = Margin("main", "sink", "main.sink", 0.16, 0.11), Margin(
        "main", "source and pcascode at output high", "main.source+main.pcascode", 0.6, 0.6, 0.0)
    assert single.value == single.required == sizing.MARGIN and series.value == series.required == 0.0
    at = optimise.score(figures(), hand([single, series]), LIMITS)
    assert at.misses == [] and at.figures["margin"][1] == 0 and at.constraints["margin"] == 0
    for row in (replace(single, available=single.available - STEP), replace(series, available=series.available - STEP)):
        past = optimise.score(figures(), hand([row]), LIMITS)
        assert missed(past) == ["margin"] and past.constraints["margin"] > 0
        assert past.figures["margin"][0] == f"ss_cold {row.group}.{row.name}"


def test_source_ratio_at_its_least_passes_and_just_below_misses():
    at = optimise.score(figures(), hand(ratio=sizing.SOURCE_RATIO), LIMITS)
    assert at.misses == [] and at.constraints["ratio"] == 0
    past = optimise.score(figures(), hand(ratio=sizing.SOURCE_RATIO - STEP), LIMITS)
    assert missed(past) == ["ratio"] and past.constraints["ratio"] > 0


def test_what_the_hand_rule_meets_is_no_miss():
    row = Margin("main", "sink", "main.sink", 0.25, 0.2)
    assert not row.missed
    result = optimise.score(figures(), hand([row], ratio=sizing.SOURCE_RATIO - 1e-12), LIMITS)
    assert result.misses == []


# worst of the corners, the front and the choice

@pytest.mark.parametrize("lowest", [False, True])
def test_worst_in_both_orders(lowest):
    expected = ("b", 1.0) if lowest else ("a", 2.0)
    assert optimise.worst({"a": 2.0, "b": 1.0}, lowest) == expected
    assert optimise.worst({"b": 1.0, "a": 2.0}, lowest) == expected
    with pytest.raises(TrialError):
        optimise.worst({}, lowest)


@pytest.mark.parametrize("name, figure, worse, better", [
    ("settle", "full_settle_ns", 14.0, 13.0),
    ("noise", "noise_total_uv", 130.0, 125.0),
    ("gain", "dc_gain_high_db", 80.0, 82.0),
    ("window", "pbooster_window_high", 1.5, 1.8),
    ("offset", "vod_low_mv", -9.0, 4.0),
])
@pytest.mark.parametrize("worst_corner", ["tt", "ff_hot"])
def test_score_picks_the_worst_corner(name, figure, worse, better, worst_corner):
    other = "ff_hot" if worst_corner == "tt" else "tt"
    result = optimise.score(figures({(worst_corner, figure): worse, (other, figure): better}), hand(), LIMITS)
    assert result.figures[name] == (worst_corner, abs(worse))


def test_front_drops_a_dominated_point_first_or_last():
    points = [{"trial": 1, "settle_ns": 12.0, "noise_uv": 125.0, "core_ma": 2.0},
              {"trial": 2, "settle_ns": 13.0, "noise_uv": 120.0, "core_ma": 2.1}]
    dominated = {"trial": 3, "settle_ns": 13.0, "noise_uv": 125.0, "core_ma": 2.1}
    assert optimise.front([dominated, *points], optimise.FRONT_KEYS) == points
    assert optimise.front([*points, dominated], optimise.FRONT_KEYS) == points
    twin = dict(points[0], trial=4)
    assert optimise.front([points[0], twin], optimise.FRONT_KEYS) == [points[0], twin]


def test_ranked_takes_the_lowest_noise_in_both_orders():
    quiet, loud = scored(1, noise=110.0), scored(2, noise=120.0)
    slow = scored(3, settle=LIMITS["settling_ota_step"] - optimise.SETTLING_SPARE_NS + 0.01, noise=100.0)
    missing = scored(4, noise=100.0, changed={("tt", "dc_gain_vocm_db"): 70.0})
    failed = Outcome(5, "search", dict(START_PARAMS), reason="no convergence")
    limit = LIMITS["settling_ota_step"]
    assert optimise.ranked([quiet, loud, slow, missing, failed], limit) == [quiet, loud]
    assert optimise.ranked([failed, missing, slow, loud, quiet], limit) == [quiet, loud]
    edge = scored(6, settle=limit - optimise.SETTLING_SPARE_NS, noise=100.0)
    assert optimise.ranked([quiet, edge], limit) == [edge, quiet]


def settling(number, full, small):
    found = {("ota_step", corner): {"full_settle_ns": [full[index]], "small_settle_ns": [small[index]]}
             for index, corner in enumerate(CORNERS)}
    return Outcome(number, "search", {}, found=found | {("ota_ac", "tt"): {"full_settle_ns": [0.0]}})


# the variant without the capacitor settles in (11.5, 13, 10.5) and (8.5, 9.5, 7.5) ns at tt, ss_cold and ff_hot
@pytest.mark.parametrize("full, small, faster", [
    ((11, 12, 10), (8, 9, 7), True),
    ((11, 13, 10), (8, 9, 7), False),
    ((11, 12, 10.6), (8, 9, 7), False),
    ((11, 12, 10), (8, 9.5, 7), False),
    ((11, 12, 10), (8, 9, 7.6), False),
], ids=["faster everywhere", "full step equal at ss_cold", "full step slower at ff_hot",
        "small step alone equal at ss_cold", "small step alone slower at ff_hot"])
def test_a_capacitor_stays_only_where_both_steps_settle_faster_at_every_corner(full, small, faster):
    variant = settling(2, (11.5, 13, 10.5), (8.5, 9.5, 7.5))
    assert optimise.faster_with(settling(1, full, small), variant) is faster


def test_a_capacitor_is_not_judged_on_other_corners():
    candidate = settling(1, (11, 12, 10), (8, 9, 7))
    variant = replace(candidate, found={key: value for key, value in candidate.found.items() if key[1] != "ff_hot"})
    with pytest.raises(TrialError, match="different corners"):
        optimise.faster_with(candidate, variant)


# the start is the hand record

def test_the_start_trial_writes_the_hand_record(context, tmp_path):
    outcome = Outcome(0, "start", dict(START_PARAMS))
    jobs = optimise.build(replace(context, base=tmp_path), outcome)
    assert outcome.reason == ""
    assert sorted((bench, corner) for bench, corner, _ in jobs) == sorted(
        (bench, corner) for bench in optimise.BENCHES for corner in CORNERS)
    for _, _, folder in jobs:
        assert {path.name for path in folder.iterdir()} == {"deck.sp", "ota_core.spice", "cells.spice", ".spiceinit"}
    written = json.loads((tmp_path / "trial_0000" / "ota.json").read_text())
    hand_record = json.loads(START.read_text())
    for section in ("supply", "levels", "main", "pbooster", "nbooster", "compensation", "bias_ports"):
        assert written[section] == hand_record[section], section
    assert written["source"].endswith("trial 0")
    assert outcome.hand["source_ratio"] == pytest.approx(1.1)


def test_the_start_params_size_near_the_hand_record(context):
    design = optimise.design_from(START_PARAMS, context.start)
    assert design.parts.keys() == context.start.parts.keys()
    for key, part in design.parts.items():
        hand_part = context.start.parts[key]
        assert part.w == pytest.approx(hand_part.w, rel=0.05), key
        assert part.l == hand_part.l, key
    assert design.compensation == pytest.approx(context.start.compensation)


def test_a_variant_of_the_start_differs_from_it_only_in_its_capacitor(context, tmp_path):
    work = replace(context, base=tmp_path, runner=runner())
    start = Outcome(0, "start", dict(START_PARAMS))
    optimise.run_all(work, [start])
    assert start.feasible(LIMITS["settling_ota_step"])
    chosen, variants = optimise.settle(work, [start], report=lambda line: None)
    assert variants and variants[0].kind == "trial 0 without the pbooster capacitor"
    for section in ("main", "pbooster", "nbooster"):
        assert variants[0].record[section] == start.record[section], section
    assert variants[0].record["compensation"] == {**start.record["compensation"], "pbooster": 0}


# the bias block follows the record

def params(text):
    """Every .param value: a number or a {number/number}, with the u suffix, as a number; anything else
    as written."""
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param "):
            for word in line.split()[1:]:
                name, value = word.split("=", 1)
                try:
                    parts = [float(part[:-1]) * 1e-6 if part.endswith("u") else float(part)
                             for part in value.strip("{}").split("/")]
                except ValueError:
                    found[name] = value
                    continue
                found[name] = parts[0] / parts[1] if len(parts) == 2 else parts[0]
    return found


def test_the_start_sets_its_own_bias_values_and_nothing_else():
    text = BIAS.read_text()
    values = bias_values(read_record(START))
    brought = params(with_bias(text, values))
    assert set(values) < set(brought)
    assert {name: brought[name] for name in values} == params(
        ".param " + " ".join(f"{name}={value}" for name, value in values.items()))
    assert {name: value for name, value in brought.items() if name not in values} == {
        name: value for name, value in params(text).items() if name not in values}
    assert brought["pair_w"] == 5.75 and brought["fold_drop"] == pytest.approx(0.319)


def test_a_bias_name_missing_or_set_twice_is_refused():
    text = BIAS.read_text()
    values = bias_values(read_record(START))
    with pytest.raises(RecordError, match="sets nosuch_w 0 times"):
        with_bias(text, {**values, "nosuch_w": "1"})
    with pytest.raises(RecordError, match="sets pair_w 2 times"):
        with_bias(text + ".param pair_w=1\n", values)


def test_a_braced_value_with_spaces_is_replaced_whole():
    text = ".param pair_w=5.75 pair_id={400u / 20} vocm=0.75\n"
    assert with_bias(text, {"pair_id": "{500u/20}"}) == ".param pair_w=5.75 pair_id={500u/20} vocm=0.75\n"


def test_the_deck_carries_the_pair_width_of_its_record(tmp_path):
    record = json.loads(START.read_text())
    record["main"]["pair"]["w"] = 138.0
    path = tmp_path / "ota.json"
    path.write_text(json.dumps(record))
    corner = ngspice.pick(["tt"])[0]
    wider, hand_deck = (params(ota_step_run.deck("ota_step", corner, name)) for name in (path, START))
    assert hand_deck["pair_w"] == 5.75 and wider["pair_w"] == pytest.approx(6.9)
    assert {name: value for name, value in wider.items() if name != "pair_w"} == {
        name: value for name, value in hand_deck.items() if name != "pair_w"}


# one run through spicelib against the plain runner

def test_ota_ac_through_spicelib_agrees_with_the_plain_runner(tmp_path, compared):
    tt = ngspice.pick(["tt"])
    jobs = optimise.prepare(START, tmp_path / "spicelib", tt)
    folder = next(folder for bench, _, folder in jobs if bench == "ota_ac")
    through = optimise.read_run("ota_ac", folder, optimise.simulate(folder))
    plain = ota_step_run.run_corner("ota_ac", START, tt[0], tmp_path / "plain")
    for name, unit, tolerance in (("dc_gain_vocm_db", "dB", dict(abs=0.01)), ("dc_gain_high_db", "dB", dict(abs=0.01)),
                                  ("pbooster_window_low", "", dict(rel=1e-3))):
        compared(f"{name} at tt", through[name][0], plain[name][0], unit,
                 "0.01 dB" if unit else "0.1 %", names=("spicelib", "subprocess"))
        assert through[name][0] == pytest.approx(plain[name][0], **tolerance), name


# summary

def summary_outcomes():
    return [scored(0, settle=12.0, noise=125.0), scored(1, settle=13.0, noise=120.0),
            scored(2, settle=13.0, noise=125.0), scored(3, noise=100.0, changed={("tt", "core_ma"): 2.5}),
            Outcome(4, "search", dict(START_PARAMS), reason="ngspice in x did not finish cleanly (exit 1)")]


def test_trial_table_says_who_wrote_it_and_has_every_column(tmp_path):
    path = tmp_path / "ota_trials.csv"
    optimise.write_trials(path, summary_outcomes(), LIMITS["settling_ota_step"], 11)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by make size") and "seed 11" in lines[0]
    rows = list(csv.DictReader(lines[1:]))
    assert list(rows[0]) == optimise.COLUMNS
    assert [row["state"] for row in rows] == ["complete"] * 4 + ["failed"]
    assert rows[3]["eligible"] == "no" and rows[3]["misses"].startswith("core 2.5 mA at tt")
    assert rows[4]["reason"].startswith("ngspice") and rows[4]["settle_ns"] == ""


def test_front_table_marks_the_chosen_trial():
    outcomes = summary_outcomes()
    table = optimise.front_table(outcomes, outcomes[1], 11, 5)
    assert table.startswith(".. written by make size")
    assert "   * - 1 (chosen)" in table.splitlines()
    assert "   * - 0" in table.splitlines()
    assert "   * - 2" not in table and "   * - 3" not in table and "   * - 4" not in table
    assert "(chosen)" not in optimise.front_table(outcomes, None, 11, 5)


def test_plot_writes_a_small_png(tmp_path):
    path = tmp_path / "ota_front.png"
    outcomes = summary_outcomes()
    optimise.plot(path, outcomes, outcomes[1], LIMITS["settling_ota_step"], LIMITS["noise_ota_step"])
    data = path.read_bytes()
    assert data.startswith(b"\x89PNG") and len(data) < 100_000


def test_front_table_lists_a_chosen_trial_off_the_front():
    outcomes = summary_outcomes()
    table = optimise.front_table(outcomes, outcomes[2], 11, 5).splitlines()
    assert "   * - 2 (chosen, off the front)" in table
    assert "   * - 1" in table and "   * - 0" in table


# a search trial's record and its run folders

def test_a_search_record_is_reproduced_by_the_hand_equations(context, tmp_path):
    params = {**START_PARAMS, "pbooster_ff": 100.0, "nbooster_ff": 5.0, "sink_l": 1.5}
    outcome = Outcome(3, "search", params)
    optimise.build(replace(context, base=tmp_path), outcome)
    path = tmp_path / "trial_0003" / "ota.json"
    written = json.loads(path.read_text())
    assert written["compensation"]["nbooster"] == 0
    side = written["compensation"]["pbooster"]["w"]
    assert sizing.mim_capacitance(side) >= 100e-15 > sizing.mim_capacitance(side - 0.01)
    again = optimise.start_design(read_record(path))
    results = sizing.evaluate(context.table, context.limits, context.array, again)
    assert optimise.trial_record(again, results, written["source"]) == written


def test_unchanged_runs_are_read_again_only_with_reuse(context, tmp_path):
    outcome = Outcome(0, "start", dict(START_PARAMS))
    work = replace(context, base=tmp_path, reuse=True)
    jobs = optimise.build(work, outcome)
    for _, _, folder in jobs:
        (folder / "run.log").write_text("finished\n")
    optimise.build(work, Outcome(0, "start", dict(START_PARAMS)))
    assert all((folder / "run.log").is_file() for _, _, folder in jobs)

    optimise.build(replace(work, reuse=False), Outcome(0, "start", dict(START_PARAMS)))
    assert not any((folder / "run.log").exists() for _, _, folder in jobs)


def test_a_changed_run_is_run_again_even_with_reuse(context, tmp_path):
    work = replace(context, base=tmp_path, reuse=True)
    jobs = optimise.build(work, Outcome(0, "search", dict(START_PARAMS)))
    for _, _, folder in jobs:
        (folder / "run.log").write_text("finished\n")
    optimise.build(work, Outcome(0, "search", {**START_PARAMS, "pair_w": 130.0}))
    assert not any((folder / "run.log").exists() for _, _, folder in jobs)
    assert "w=5.45" in (jobs[0][2] / "ota_core.spice").read_text()


def test_execute_reads_a_kept_log_without_running(tmp_path, monkeypatch):
    folder = tmp_path / "ota_ac" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(AC_LOG.read_text())
    monkeypatch.setattr(optimise, "simulate", lambda folder: pytest.fail("ran ngspice"))
    bench, corner, found, reason = optimise.execute(("ota_ac", "tt", folder))
    assert reason is None and found["dc_gain_vocm_db"]


def test_a_run_that_differs_only_in_comments_is_read_again(context, tmp_path):
    work = replace(context, base=tmp_path, reuse=True)
    jobs = optimise.build(work, Outcome(0, "start", dict(START_PARAMS)))
    for _, _, folder in jobs:
        (folder / "run.log").write_text("finished\n")
        deck = folder / "deck.sp"
        deck.write_text(deck.read_text().replace("\n.control", "\n* an older comment\n.control", 1))
    optimise.build(work, Outcome(0, "start", dict(START_PARAMS)))
    assert all((folder / "run.log").is_file() for _, _, folder in jobs)
