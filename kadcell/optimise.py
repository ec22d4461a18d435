"""Optuna sizing of ota_core on ota_step and ota_ac at three corners, every run through spicelib."""

import argparse
import csv
import json
import logging
import math
import os
import shutil
import sys
import tomllib
import warnings
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from kadcell import devices, ngspice, sizing
from kadcell import ota_step_run as runs
from kadcell.ota import RecordError, read_record

ROOT = Path(__file__).resolve().parents[1]
START = "design/ota_start.json"
RECORD = "design/ota.json"
TRIALS = "design/ota_trials.csv"
FRONT = "doc/ota_front.inc"
PLOT = "doc/ota_front.png"
CONFIG = "signoff/frontend.toml"
RUNS = "build/runs/size"
COMMAND = "make size (python3 -m kadcell.optimise)"

SEED = 11
TRIAL_COUNT = 150
BATCH = 6
STARTUP_TRIALS = 12
CORNERS = ("tt", "ss_cold", "ff_hot")
BENCHES = ("ota_step", "ota_ac")
# a run that takes this long has hung; ota_step takes about 30 s
RUN_TIMEOUT = 900.0

GAIN_AT_SWING_DB = 75.0
OUTPUT_OFFSET_MV = 50.0
SETTLING_SPARE_NS = 1.0
ROWS = ("settling_ota_step", "settling_ota_step_residue", "settling_small_undershoot", "noise_ota_step")
GAINS = ("dc_gain_vocm_db", "dc_gain_high_db", "dc_gain_low_db")
OFFSETS = ("vod_mv", "vod_high_mv", "vod_low_mv")
WINDOWS = ("pbooster_window_low", "pbooster_window_high", "nbooster_window_low", "nbooster_window_high")
STEP_FIGURES = ("full_settle_ns", "small_settle_ns", "residue_error_pct", "small_undershoot_pct",
                "noise_total_uv", "core_ma")

# name: low, high and whether the search is on a log scale; capacitances below one MiM of the
# smallest side mean no capacitor
SPACE = {
    "tail_ua": (700.0, 900.0, False),
    "source_ratio": (1.1, 1.3, False),
    "pair_w": (90.0, 180.0, True),
    "source_w": (240.0, 560.0, True),
    "pcascode_w": (60.0, 160.0, True),
    "ncascode_w": (160.0, 400.0, True),
    "sink_w": (200.0, 520.0, True),
    "pbooster_ua": (10.0, 60.0, True),
    "pbooster_ff": (0.0, 700.0, False),
    "nbooster_ua": (8.0, 60.0, True),
    "nbooster_ff": (0.0, 300.0, False),
}
LENGTHS = {"source_l": (1.0, 1.5, 2.0), "sink_l": (1.0, 1.5, 2.0)}
SMALLEST_MIM = sizing.mim_capacitance(sizing.MIM_MIN_SIDE)
# rounding forgiven, as sizing forgives it (Margin.missed, design_misses)
SLACKS = {"margin": sizing.SLACK * 1000, "ratio": sizing.SLACK}


class TrialError(RuntimeError):
    """A trial that cannot be scored: a run failed or printed something unread."""


# space

def start_params(found):
    """The search parameters of a record read by read_record."""
    main, compensation = found["devices"]["main"], found["compensation"]
    capacitance = lambda group: compensation[group].capacitance * 1e15 if compensation[group] else 0.0
    return {
        "tail_ua": main["tail"].id * 1e6,
        "source_ratio": main["source"].id / main["tail"].id,
        "pair_w": main["pair"].w,
        "source_w": main["source"].w,
        "pcascode_w": main["pcascode"].w,
        "ncascode_w": main["ncascode"].w,
        "sink_w": main["sink"].w,
        "pbooster_ua": found["devices"]["pbooster"]["input"].id * 1e6,
        "pbooster_ff": capacitance("pbooster"),
        "nbooster_ua": found["devices"]["nbooster"]["input"].id * 1e6,
        "nbooster_ff": capacitance("nbooster"),
        "source_l": main["source"].l,
        "sink_l": main["sink"].l,
    }


def start_design(found):
    """The hand record as a sizing Design: the plan's kinds and finger multiples with the record's sizes."""
    parts = {}
    for key, planned in sizing.plan().items():
        device = found["devices"][key[0]][key[1]]
        parts[key] = replace(planned, l=device.l, current=device.id, density=device.id * 1e6 / device.w,
                             fingers=device.fingers, w=device.w)
    compensation = {group: capacitor.capacitance if capacitor else 0.0
                    for group, capacitor in found["compensation"].items()}
    return sizing.Design(parts, compensation=compensation)


def design_from(params, start):
    """A Design from search parameters. Each device keeps the start's length and current density unless
    a parameter sets them; the boosters follow sizing.booster_parts from their input currents."""
    parts = dict(start.parts)
    tail_current = params["tail_ua"] * 1e-6
    pair_current = tail_current / 2
    source_current = (math.ceil(params["source_ratio"] * tail_current / sizing.SOURCE_STEP - 1e-6)
                      * sizing.SOURCE_STEP)
    branch = source_current - pair_current

    def sized(key, current, width=None, length=None):
        part = replace(parts[key], current=current, l=length or parts[key].l)
        density = current * 1e6 / width if width else part.density
        return replace(part, density=density).sized()

    parts[("main", "tail")] = sized(("main", "tail"), tail_current)
    parts[("main", "pair")] = sized(("main", "pair"), pair_current, params["pair_w"])
    parts[("main", "source")] = sized(("main", "source"), source_current, params["source_w"], params["source_l"])
    parts[("main", "pcascode")] = sized(("main", "pcascode"), branch, params["pcascode_w"])
    parts[("main", "ncascode")] = sized(("main", "ncascode"), branch, params["ncascode_w"])
    parts[("main", "sink")] = sized(("main", "sink"), branch, params["sink_w"], params["sink_l"])
    design = replace(start, parts=parts)
    for group in ("pbooster", "nbooster"):
        capacitance = params[f"{group}_ff"] * 1e-15
        # the record and the netlist carry the next MiM side up, so the hand equations take that capacitance
        drawn = sizing.mim_capacitance(sizing.mim_side(capacitance)) if capacitance >= SMALLEST_MIM else 0.0
        design = sizing.with_booster(design, group, params[f"{group}_ua"] * 1e-6, drawn)
    return design


def trial_record(design, results, source):
    found = sizing.record(design, results)
    found["source"] = source
    return found


# runs

def run_folder(base, bench, corner):
    return Path(base) / bench / corner


def prepare(record_path, base, corners, reuse=False):
    """Decks, core netlist and cells of every run of a trial, each in its own folder. With reuse, a folder
    whose inputs differ at most in comments and whose run finished keeps its log, and execute reads it
    again."""
    core = runs.core_netlist(record_path)
    jobs = []
    for bench in BENCHES:
        for corner in corners:
            folder = run_folder(base, bench, corner["name"])
            text = runs.deck(bench, corner, record_path)
            inputs = {f"{runs.CORE}.spice": core, "cells.spice": "".join(runs.cell_netlists(text).values()),
                      "deck.sp": text, ".spiceinit": "set num_threads=1\n"}
            if not (reuse and finished(folder, inputs)):
                shutil.rmtree(folder, ignore_errors=True)
                folder.mkdir(parents=True)
                for name, content in inputs.items():
                    (folder / name).write_text(content)
            jobs.append((bench, corner["name"], folder))
    return jobs


def significant(text):
    """The lines of a deck or netlist that ngspice reads, without comments."""
    return [line.rstrip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def finished(folder, inputs):
    try:
        return (folder / "run.log").is_file() and all(significant((folder / name).read_text()) == significant(content)
                                                        for name, content in inputs.items())
    except OSError:
        return False


class RawFileNotice(logging.Filter):
    """The decks print their figures and write no raw file, so spicelib's notice of a missing raw file is
    expected; the log is checked here instead."""

    def filter(self, record):
        return "Raw file or Log file were not found" not in record.getMessage()


logging.getLogger("spicelib.RunTask").addFilter(RawFileNotice())


def simulate(folder, timeout=RUN_TIMEOUT):
    """One batch ngspice run through spicelib's runner, in and on its own folder; the log text."""
    from spicelib.sim.sim_runner import SimRunner
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    NGspiceSimulator.set_compatibility_mode("hsa")
    if not NGspiceSimulator.is_available():
        raise TrialError("spicelib finds no ngspice on the PATH")
    runner = SimRunner(simulator=NGspiceSimulator, parallel_sims=1, timeout=timeout, output_folder=folder,
                       cwd=folder)
    task = runner.run(folder / "deck.sp", run_filename="run.sp", exe_log=True, timeout=timeout)
    finished = runner.wait_completion(timeout=timeout + 60, abort_all_on_timeout=True)
    if task is None or not finished or task.retcode != 0:
        code = getattr(task, "retcode", None)
        raise TrialError(f"ngspice in {folder} did not finish cleanly (exit {code})")
    try:
        log = (folder / "run.log").read_text()
        console = (folder / "run.exe.log").read_text()
    except OSError as error:
        raise TrialError(f"ngspice left no log in {folder}: {error.strerror or error}") from None
    try:
        ngspice.check(console)
        ngspice.check(log)
    except ngspice.SimulationError as error:
        raise TrialError(f"{folder}: {error}") from None
    return log


def read_run(bench, folder, log):
    """Figures of one run: ota_step through its post script, ota_ac from its log."""
    try:
        if bench == "ota_step":
            return runs.post(runs.BENCHES[bench]["post"], folder)
        return runs.log_figures(log)
    except (runs.RunError, ngspice.SimulationError) as error:
        raise TrialError(f"{bench} in {folder}: {error}") from None


def execute(job):
    bench, corner, folder = job
    try:
        log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else simulate(folder)
        return bench, corner, read_run(bench, folder, log), None
    except TrialError as error:
        return bench, corner, None, str(error)


# scoring

def worst(values, lowest=False):
    """(key, value) of the largest value, or of the smallest with lowest."""
    if not values:
        raise TrialError("no value to pick the worst from")
    return sizing.worst(values, lowest)


def one(figures, name, where):
    values = figures.get(name)
    if not values:
        raise TrialError(f"{where} printed no {name}")
    for value in values:
        if not math.isfinite(value):
            raise TrialError(f"{where}: {name} is {value}")
    return values


@dataclass
class Score:
    """Worst figures of a trial over the corners, each with the corner that gave it."""

    figures: dict = field(default_factory=dict)
    constraints: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)

    def value(self, name):
        return self.figures[name][1]


def score(found, hand, limits, corners=CORNERS):
    """Worst figures and the constraints missed. found maps (bench, corner) to a run's figures, hand is
    the trial's record with its hand figures and currents. A missing figure raises TrialError."""
    per = {name: {} for name in ("settle", "small_settle", "residue", "undershoot", "noise", "core", "gain",
                                 "window", "offset")}
    for corner in corners:
        step, ac = found.get(("ota_step", corner)), found.get(("ota_ac", corner))
        if step is None or ac is None:
            raise TrialError(f"no {'ota_step' if step is None else 'ota_ac'} figures at {corner}")
        where = f"ota_step at {corner}"
        per["settle"][corner] = one(step, "full_settle_ns", where)[0]
        per["small_settle"][corner] = one(step, "small_settle_ns", where)[0]
        per["residue"][corner] = one(step, "residue_error_pct", where)[0]
        per["undershoot"][corner] = one(step, "small_undershoot_pct", where)[0]
        per["noise"][corner] = one(step, "noise_total_uv", where)[0]
        per["core"][corner] = one(step, "core_ma", where)[0]
        where = f"ota_ac at {corner}"
        per["gain"][corner] = min(one(ac, name, where)[0] for name in GAINS)
        per["window"][corner] = min(one(ac, name, where)[0] for name in WINDOWS)
        per["offset"][corner] = max(abs(one(ac, name, where)[0]) for name in OFFSETS)

    result = Score()
    for name in ("settle", "small_settle", "residue", "undershoot", "noise", "core", "offset"):
        result.figures[name] = worst(per[name])
    for name in ("gain", "window"):
        result.figures[name] = worst(per[name], lowest=True)
    # each row's spare over its own requirement: 50 mV for one device, nothing more for two in series
    margins = {f"{corner} {row.group}.{row.name}": (row.value - row.required) * 1000
               for corner, rows in hand["headroom"].items() for row in rows}
    result.figures["margin"] = worst(margins, lowest=True)
    result.figures["ratio"] = ("all", hand["source_ratio"])

    # limit, whether it is a least value, unit, and the scale of the constraint handed to the sampler
    checks = [
        ("settle", limits["settling_ota_step"], False, "ns", limits["settling_ota_step"]),
        ("residue", limits["settling_ota_step_residue"], False, "%", limits["settling_ota_step_residue"]),
        ("undershoot", limits["settling_small_undershoot"], False, "%", limits["settling_small_undershoot"]),
        ("noise", limits["noise_ota_step"], False, "uV", limits["noise_ota_step"]),
        ("core", sizing.CORE_CURRENT_GOAL * 1e3, False, "mA", sizing.CORE_CURRENT_GOAL * 1e3),
        ("offset", OUTPUT_OFFSET_MV, False, "mV", OUTPUT_OFFSET_MV),
        ("gain", GAIN_AT_SWING_DB, True, "dB", GAIN_AT_SWING_DB),
        ("window", 1.0, True, "", 1.0),
        ("margin", 0.0, True, "mV spare", sizing.MARGIN * 1000),
        ("ratio", sizing.SOURCE_RATIO, True, "", sizing.SOURCE_RATIO),
    ]
    for name, limit, least, unit, scale in checks:
        corner, value = result.figures[name]
        # a limit is met at the limit itself, but a window ratio must exceed 1
        excess = (limit - value) if least else (value - limit)
        if 0 < excess <= SLACKS.get(name, 0.0):
            excess = 0.0
        if name == "window" and excess == 0:
            excess = 1e-12
        result.constraints[name] = excess / scale
        if excess > 0:
            side = "below" if least else "above"
            result.misses.append(f"{name} {value:.4g}{(' ' + unit) if unit else ''} at {corner}, {side} {limit:g}")
    return result


def row_limits(path=ROOT / CONFIG, rows=ROWS):
    """The limit of each named project row of the sign-off configuration."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TrialError(f"cannot read the rows of {path}: {error}") from None
    found = {}
    for entry in data.get("spec", []):
        if entry.get("name") in rows:
            limit = entry.get("max", entry.get("min"))
            if isinstance(limit, bool) or not isinstance(limit, (int, float)):
                raise TrialError(f"{path}: row {entry['name']} has no numeric limit")
            found[entry["name"]] = float(limit)
    missing = [row for row in rows if row not in found]
    if missing:
        raise TrialError(f"{path} has no row {missing[0]}")
    return found


# trials

@dataclass
class Outcome:
    """One evaluated sizing: its parameters, record, per-run figures and score, or the reason it failed."""

    number: int
    kind: str
    params: dict
    record: dict = None
    found: dict = None
    score: Score = None
    reason: str = ""
    hand: dict = None
    design: object = None

    @property
    def complete(self):
        return self.score is not None

    def feasible(self, settle_limit):
        return (self.complete and not self.score.misses
                and self.score.value("settle") <= settle_limit - SETTLING_SPARE_NS)

    def per_corner(self, name):
        return {corner: figures[name][0] for (bench, corner), figures in self.found.items() if bench == "ota_step"}


@dataclass
class Context:
    start: sizing.Design
    table: object
    limits: sizing.Limits
    array: dict
    rows: dict
    corners: list
    base: Path
    jobs: int
    runner: object = execute
    reuse: bool = False


def load_context(start_path, base, jobs, corners=CORNERS):
    try:
        found = read_record(start_path)
        table = devices.load(None)
    except (RecordError, devices.TableError) as error:
        raise TrialError(str(error)) from None
    try:
        limits, array = sizing.load_limits(), sizing.load_array()
    except sizing.SizingError as error:
        raise TrialError(str(error)) from None
    try:
        picked = ngspice.pick(list(corners))
    except ngspice.SimulationError as error:
        raise TrialError(str(error)) from None
    return Context(start_design(found), table, limits, array, row_limits(), picked, Path(base), jobs)


def build(context, outcome):
    """Write the outcome's record and every run folder; False with a reason where the hand equations refuse it."""
    folder = context.base / f"trial_{outcome.number:04d}"
    try:
        # the start is the hand record itself, not its parameters sized again
        if outcome.design is not None:
            design = outcome.design
        else:
            design = context.start if outcome.kind == "start" else design_from(outcome.params, context.start)
        outcome.design = design
        results = sizing.evaluate(context.table, context.limits, context.array, design)
    except sizing.SizingError as error:
        outcome.reason = f"hand equations: {error}"
        return []
    outcome.record = trial_record(design, results, f"{COMMAND}, trial {outcome.number}")
    outcome.hand = {"headroom": {name: result["headroom"] for name, result in results.items()},
                    "source_ratio": sizing.source_ratio(design)}
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ota.json"
    path.write_text(json.dumps(outcome.record, indent=2) + "\n")
    try:
        read_record(path)
        return prepare(path, folder, context.corners, context.reuse)
    except (RecordError, runs.RunError, ngspice.SimulationError) as error:
        outcome.reason = f"trial record: {error}"
        return []


def run_all(context, outcomes):
    """Build and run every outcome's runs on context.jobs workers, ota_step first, then score each."""
    jobs = {}
    for outcome in outcomes:
        for job in build(context, outcome):
            jobs[(outcome.number, job[0], job[1])] = job
    order = sorted(jobs, key=lambda key: (key[1] != "ota_step", key[0], key[2]))
    with ThreadPoolExecutor(max_workers=context.jobs) as pool:
        results = dict(zip(order, pool.map(lambda key: context.runner(jobs[key]), order)))
    for outcome in outcomes:
        if outcome.reason:
            continue
        found, reasons = {}, []
        for (number, bench, corner), (_, _, figures, reason) in results.items():
            if number != outcome.number:
                continue
            if reason:
                reasons.append(reason)
            else:
                found[(bench, corner)] = figures
        if reasons:
            outcome.reason = reasons[0]
            continue
        outcome.found = found
        try:
            outcome.score = score(found, outcome.hand, context.rows,
                                  [corner["name"] for corner in context.corners])
        except TrialError as error:
            outcome.reason = str(error)
    return outcomes


def distributions():
    from optuna.distributions import CategoricalDistribution, FloatDistribution
    found = {name: FloatDistribution(low, high, log=log) for name, (low, high, log) in SPACE.items()}
    found |= {name: CategoricalDistribution(values) for name, values in LENGTHS.items()}
    return found


def new_study(seed=SEED, startup=STARTUP_TRIALS):
    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)
    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=startup, multivariate=True, constant_liar=True)
    return optuna.create_study(directions=["minimize", "minimize"], sampler=sampler)


def rounded(params):
    return {name: round(value, 6) if isinstance(value, float) else value for name, value in params.items()}


def tell(study, trial, outcome):
    from optuna.trial import TrialState
    if not outcome.complete:
        trial.set_user_attr("reason", outcome.reason)
        study.tell(trial, state=TrialState.FAIL)
        return
    for name, value in outcome.score.constraints.items():
        trial.set_constraint(name, value)
    study.tell(trial, [outcome.score.value("settle"), outcome.score.value("noise")])


def search(context, start, trials=TRIAL_COUNT, batch=BATCH, seed=SEED, report=print):
    """Every trial of a seeded study, the start first, asked and told in fixed batches so that the same
    seed gives the same trials whatever the order in which runs finish."""
    study = new_study(seed)
    study.enqueue_trial(rounded(start))
    outcomes = []
    while len(outcomes) < trials:
        asked = [study.ask(distributions()) for _ in range(min(batch, trials - len(outcomes)))]
        fresh = [Outcome(trial.number, "start" if trial.number == 0 else "search", dict(trial.params))
                 for trial in asked]
        run_all(context, fresh)
        for trial, outcome in zip(asked, fresh):
            tell(study, trial, outcome)
            report(summary_line(outcome))
        outcomes += fresh
    return outcomes


def summary_line(outcome):
    if not outcome.complete:
        return f"trial {outcome.number}: failed, {outcome.reason}"
    figures = outcome.score.figures
    text = (f"trial {outcome.number}: settle {figures['settle'][1]:.2f} ns ({figures['settle'][0]}), noise "
            f"{figures['noise'][1]:.1f} uV ({figures['noise'][0]}), core {figures['core'][1]:.3f} mA, gain at swing "
            f"{figures['gain'][1]:.1f} dB")
    return text + (f", misses: {'; '.join(outcome.score.misses)}" if outcome.score.misses else "")


# choice

def ranked(outcomes, settle_limit):
    """Candidates by the rule: every constraint met and settling SETTLING_SPARE_NS inside its row, lowest
    worst noise first, then lowest core current."""
    eligible = [outcome for outcome in outcomes if outcome.feasible(settle_limit)]
    return sorted(eligible, key=lambda outcome: (outcome.score.value("noise"), outcome.score.value("core"),
                                                 outcome.number))


def faster_with(candidate, variant):
    """Whether the candidate, with its capacitor, settles both steps faster than the variant without it
    at every corner."""
    for name in ("full_settle_ns", "small_settle_ns"):
        with_it, without = candidate.per_corner(name), variant.per_corner(name)
        if set(with_it) != set(without):
            raise TrialError("the candidate and its variant ran at different corners")
        if any(not with_it[corner] < without[corner] for corner in with_it):
            return False
    return True


def settle(context, outcomes, report=print):
    """The first candidate by the rule whose booster capacitors earn their place, and every variant run."""
    settle_limit = context.rows["settling_ota_step"]
    variants = []
    number = max(outcome.number for outcome in outcomes) + 1
    for candidate in ranked(outcomes, settle_limit):
        current = candidate
        for group in ("pbooster", "nbooster"):
            if current.params[f"{group}_ff"] * 1e-15 < SMALLEST_MIM:
                continue
            variant = Outcome(number, f"trial {current.number} without the {group} capacitor",
                              {**current.params, f"{group}_ff": 0.0},
                              design=replace(current.design, compensation={**current.design.compensation, group: 0.0}))
            number += 1
            run_all(context, [variant])
            variants.append(variant)
            report(summary_line(variant) + f" ({variant.kind})")
            if not variant.complete:
                current = None
                break
            if faster_with(current, variant):
                continue
            current = variant if variant.feasible(settle_limit) else None
            if current is None:
                break
        if current is not None:
            return current, variants
    return None, variants


# summary

COLUMNS = ["trial", "kind", "state", *SPACE, *LENGTHS, "settle_ns", "settle_corner", "small_settle_ns",
           "noise_uv", "noise_corner", "core_ma", "gain_swing_db", "gain_corner", "least_window", "least_margin_mv",
           "margin_at", "residue_pct", "undershoot_pct", "offset_mv", "eligible", "misses", "reason"]


def csv_row(outcome, settle_limit):
    row = {"trial": outcome.number, "kind": outcome.kind, "state": "complete" if outcome.complete else "failed",
           "reason": outcome.reason}
    row |= {name: (f"{value:.6g}" if isinstance(value, float) else value) for name, value in outcome.params.items()}
    if outcome.complete:
        figures = outcome.score.figures
        row |= {"settle_ns": f"{figures['settle'][1]:.3f}", "settle_corner": figures["settle"][0],
                "small_settle_ns": f"{figures['small_settle'][1]:.3f}",
                "noise_uv": f"{figures['noise'][1]:.2f}", "noise_corner": figures["noise"][0],
                "core_ma": f"{figures['core'][1]:.4f}", "gain_swing_db": f"{figures['gain'][1]:.2f}",
                "gain_corner": figures["gain"][0], "least_window": f"{figures['window'][1]:.3f}",
                "least_margin_mv": f"{figures['margin'][1]:.1f}", "margin_at": figures["margin"][0],
                "residue_pct": f"{figures['residue'][1]:.4f}", "undershoot_pct": f"{figures['undershoot'][1]:.4f}",
                "offset_mv": f"{figures['offset'][1]:.2f}", "eligible": "yes" if outcome.feasible(settle_limit) else "no",
                "misses": "; ".join(outcome.score.misses)}
    return row


def write_trials(path, outcomes, settle_limit, seed):
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by {COMMAND}, seed {seed}; one row a trial, worst figure over tt, ss_cold and "
                     "ff_hot\n")
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        for outcome in outcomes:
            writer.writerow(csv_row(outcome, settle_limit))


def front(points, keys):
    """Points not dominated in every key (each to be minimised); ties in every key all stay."""
    kept = []
    for point in points:
        dominated = any(all(other[key] <= point[key] for key in keys) and any(other[key] < point[key] for key in keys)
                        for other in points if other is not point)
        if not dominated:
            kept.append(point)
    return kept


FRONT_KEYS = ("settle_ns", "noise_uv", "core_ma")


def front_points(outcomes):
    """Settling, noise and current of every trial that meets every constraint."""
    return [{"trial": outcome.number, "settle_ns": outcome.score.value("settle"),
             "noise_uv": outcome.score.value("noise"), "core_ma": outcome.score.value("core")}
            for outcome in outcomes if outcome.complete and not outcome.score.misses]


def front_table(outcomes, chosen, seed, total):
    points = sorted(front(front_points(outcomes), FRONT_KEYS), key=lambda point: point["noise_uv"])
    lines = [f".. written by {COMMAND}, seed {seed}, {total} trials", "", ".. list-table::", "   :header-rows: 1",
             "", "   * - Trial", "     - Worst full-step settling (ns)", "     - Worst OTA noise with kT/C (uV)",
             "     - Largest core current (mA)"]
    if chosen is not None and chosen.number not in {point["trial"] for point in points}:
        points.append({"trial": chosen.number, "settle_ns": chosen.score.value("settle"),
                       "noise_uv": chosen.score.value("noise"), "core_ma": chosen.score.value("core"),
                       "note": " (chosen, off the front)"})
    for point in points:
        mark = " (chosen)" if chosen is not None and point["trial"] == chosen.number else ""
        lines += [f"   * - {point['trial']}{point.get('note', mark)}", f"     - {point['settle_ns']:.2f}",
                  f"     - {point['noise_uv']:.1f}", f"     - {point['core_ma']:.3f}"]
    return "\n".join(lines) + "\n"


def plot(path, outcomes, chosen, settle_limit, noise_limit):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    met = front_points(outcomes)
    missed = [outcome for outcome in outcomes if outcome.complete and outcome.score.misses]
    edge = front(met, FRONT_KEYS)
    figure, axes = pyplot.subplots(figsize=(6.4, 4.4), dpi=100)
    axes.scatter([o.score.value("settle") for o in missed], [o.score.value("noise") for o in missed], s=12,
                 c="0.75", label="a constraint missed")
    shown = axes.scatter([p["settle_ns"] for p in met], [p["noise_uv"] for p in met], s=16,
                         c=[p["core_ma"] for p in met], cmap="viridis", label="every constraint met")
    axes.scatter([p["settle_ns"] for p in edge], [p["noise_uv"] for p in edge], s=60, facecolors="none",
                 edgecolors="black", label="front of settling, noise and current")
    if chosen is not None:
        axes.scatter([chosen.score.value("settle")], [chosen.score.value("noise")], marker="*", s=180, c="red",
                     label=f"chosen, trial {chosen.number}")
    axes.axvline(settle_limit, color="red", linewidth=0.8)
    axes.axhline(noise_limit, color="red", linewidth=0.8)
    figure.colorbar(shown, label="largest core current (mA)")
    axes.set_xlabel("worst full-step settling over three corners (ns)")
    axes.set_ylabel("worst OTA noise with kT/C (uV rms)")
    right, top = 1.3 * settle_limit, 1.3 * noise_limit
    axes.set_xlim(right=min(axes.get_xlim()[1], right))
    axes.set_ylim(top=min(axes.get_ylim()[1], top))
    outside = sum(1 for o in outcomes if o.complete and (o.score.value("settle") > right or o.score.value("noise") > top))
    axes.legend(fontsize=7, loc="upper right", title=f"{outside} trials beyond the axes" if outside else None,
                title_fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def simulated(outcome):
    found = {}
    for (bench, corner), figures in sorted(outcome.found.items()):
        names = STEP_FIGURES if bench == "ota_step" else (*GAINS, *WINDOWS, "vod_mv", "pbooster_hz", "nbooster_hz",
                                                           "crossover_hz", "pole2_hz", "phase_margin_deg")
        found.setdefault(corner, {}) .update({f"{bench}.{name}": float(f"{figures[name][0]:.5g}") for name in names
                                             if name in figures})
    return found


def final_record(chosen, seed, total):
    found = dict(chosen.record)
    kind = "" if chosen.kind in ("search", "start") else f" ({chosen.kind})"
    found["source"] = f"{COMMAND}, seed {seed}, {total} trials, chosen trial {chosen.number}{kind}"
    found["optimiser"] = {
        "seed": seed,
        "trials": total,
        "trial": chosen.number,
        "kind": chosen.kind,
        "rule": (f"lowest worst OTA noise among the trials that meet every constraint with the worst full-step "
                 f"settling at least {SETTLING_SPARE_NS:g} ns inside its row; a booster capacitor stays only where "
                 "both steps settle faster with it at every corner"),
        "params": rounded(chosen.params),
        "simulated": simulated(chosen),
    }
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kadcell.optimise",
                                     description="size ota_core with Optuna on ota_step and ota_ac at three corners")
    parser.add_argument("--start", default=START, help=f"hand record, the first trial (default {START})")
    parser.add_argument("--trials", type=int, default=TRIAL_COUNT)
    parser.add_argument("--batch", type=int, default=BATCH, help="trials asked and run together")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--jobs", type=int, default=6, help="ngspice runs at once, one thread each")
    parser.add_argument("--folder", default=RUNS, help=f"run folders (default {RUNS})")
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("--table", default=TRIALS, help="trial summary CSV")
    parser.add_argument("--front", default=FRONT, help="front table (reStructuredText)")
    parser.add_argument("--plot", default=PLOT)
    parser.add_argument("--reuse", action="store_true",
                        help="read again every run whose folder holds the same inputs and a finished log")
    args = parser.parse_args(argv)
    if args.trials < 1 or args.batch < 1 or args.jobs < 1:
        parser.error("--trials, --batch and --jobs must be positive")
    absolute = lambda name: Path(name) if Path(name).is_absolute() else ROOT / name
    os.environ["OMP_NUM_THREADS"] = "1"

    try:
        context = load_context(absolute(args.start), absolute(args.folder), args.jobs)
        context.reuse = args.reuse
        start = start_params(read_record(absolute(args.start)))
        outcomes = search(context, start, args.trials, args.batch, args.seed)
        chosen, variants = settle(context, outcomes)
    except (TrialError, RecordError) as error:
        print(f"optimise: {error}", file=sys.stderr)
        return 2

    everything = outcomes + variants
    settle_limit = context.rows["settling_ota_step"]
    write_trials(absolute(args.table), everything, settle_limit, args.seed)
    absolute(args.front).write_text(front_table(everything, chosen, args.seed, args.trials))
    plot(absolute(args.plot), everything, chosen, settle_limit, context.rows["noise_ota_step"])
    print(f"wrote {args.table}, {args.front} and {args.plot}")
    if chosen is None:
        print("optimise: no trial meets every constraint with the settling spare; no record written", file=sys.stderr)
        return 1
    absolute(args.record).write_text(json.dumps(final_record(chosen, args.seed, args.trials), indent=2) + "\n")
    print(f"wrote {args.record} from trial {chosen.number} ({chosen.kind})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
