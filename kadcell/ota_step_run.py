"""ota_step and ota_ac on a sizing record outside signoff, each corner in its own run folder."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kadcell import ngspice
from kadcell.ngspice import SimulationError
from kadcell.ota import OtaCore, RecordError, bias_values, read_record, with_bias

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "netlists"
RECORD = "design/ota.json"
RUNS = "build/runs"
CORE = "ota_core"
KIT = "sky130_fd_pr__"
MAX_JOBS = 3

BENCHES = {
    "ota_step": {"deck": "benches/ota_step.sp", "post": "benches/ota_step.py"},
    "ota_ac": {"deck": "benches/ota_ac.sp", "post": None},
}
# ota_ac prints more than the study reads; these must be there
AC_SHOWN = ["dc_gain_vocm_db", "dc_gain_high_db", "dc_gain_low_db", "vod_mv", "crossover_hz", "phase_margin_deg",
            "pole2_hz", "pbooster_hz", "nbooster_hz", "pbooster_window_low", "pbooster_window_high",
            "nbooster_window_low", "nbooster_window_high"]


class RunError(RuntimeError):
    pass


# cells

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def instances(text):
    """Subcircuit names of the X lines, in order, each once."""
    found = []
    for line in logical_lines(text):
        if line[0] not in "Xx":
            continue
        words = [word for word in line.split() if "=" not in word]
        if len(words) < 2:
            raise RunError(f"unread instance line {line!r}")
        if words[-1] not in found:
            found.append(words[-1])
    return found


def defined(text):
    return {line.split()[1] for line in logical_lines(text)
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def cell_netlists(text, netlists=NETLISTS, core=CORE):
    """Netlist text of every cell that text instantiates from the netlists folder, subcells first. The core and
    the kit's devices are left out."""
    found = {}

    def add(name, trail):
        if name in found or name == core or name.startswith(KIT):
            return
        if name in trail:
            raise RunError(f"cell {name} instantiates itself through {' > '.join(trail)}")
        path = Path(netlists) / f"{name}.spice"
        try:
            netlist = path.read_text()
        except OSError as error:
            raise RunError(f"cannot read the netlist of {name} ({path}): {error.strerror or error}") from None
        own = defined(netlist)
        if name not in own:
            raise RunError(f"{path} holds no subcircuit {name}")
        for inner in instances(netlist):
            if inner not in own:
                add(inner, [*trail, name])
        found[name] = netlist

    for name in instances(text):
        add(name, [])
    return found


def core_netlist(record, compensated=True):
    origin = f"kadcell.ota_step_run from {record}" + ("" if compensated else ", compensation removed")
    return OtaCore(CORE, str(record), compensated).schematic().text(origin)


# one corner

def deck(bench, corner, record=None):
    """The testbench at a corner as signoff assembles it: models, temperature, supply, the cells, then the deck
    without its title line. With a record, the bias block's replicas and levels follow that record."""
    body = ngspice.bench_text(ROOT / BENCHES[bench]["deck"]).split("\n", 1)[1]
    if record is not None:
        body = with_bias(body, bias_values(read_record(record)))
    header = ngspice.model_header(corner["process"], **ngspice.corner_parts(corner["name"]))
    return "\n".join([f"* {bench} at {corner['name']}, run by kadcell.ota_step_run", header,
                      f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}",
                      f".include {CORE}.spice", ".include cells.spice", body])


def printed(text, where):
    """Every 'name = number' line of a post script's output; any other line is refused."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = ngspice.FIGURE.match(line.strip())
        if not match:
            raise RunError(f"{where}: unread line {line.strip()!r}")
        found.setdefault(match.group(1), []).append(float(match.group(2)))
    if not found:
        raise RunError(f"{where} printed no figure")
    return found


def log_figures(log):
    ngspice.read(log, AC_SHOWN)
    found = {}
    for line in log.splitlines():
        match = ngspice.FIGURE.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def post(script, folder):
    result = subprocess.run([sys.executable, str(ROOT / script)], cwd=ROOT, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    (Path(folder) / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        reason = (result.stderr.strip().splitlines() or [f"exit {result.returncode}"])[-1]
        raise RunError(f"post script {script} exited with {result.returncode}: {reason}")
    return printed(result.stdout, script)


def run_corner(bench, record, corner, folder, compensated=True):
    """Figures of one run, each name with the list of values printed under it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{CORE}.spice").write_text(core_netlist(record, compensated))
    text = deck(bench, corner, record)
    (folder / "cells.spice").write_text("".join(cell_netlists(text).values()))
    log = ngspice.run(text, folder, "run", init=["set ngbehavior=hsa"])
    script = BENCHES[bench]["post"]
    return post(script, folder) if script else log_figures(log)


def attempt(bench, record, corner, folder, compensated):
    """(figures, None) for a run that could be read, or (None, reason)."""
    try:
        return run_corner(bench, record, corner, folder, compensated), None
    except (RunError, SimulationError, RecordError) as error:
        return None, str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kadcell.ota_step_run",
                                     description="run ota_step or ota_ac on a sizing record at given corners")
    parser.add_argument("--record", default=RECORD, help=f"sizing record (default {RECORD})")
    parser.add_argument("--bench", choices=sorted(BENCHES), default="ota_step")
    parser.add_argument("--corners", default="tt", help="comma-separated corner names (default tt)")
    parser.add_argument("--no-compensation", action="store_true",
                        help="netlist ota_core without the record's booster compensation capacitors")
    parser.add_argument("--jobs", type=int, default=1, help=f"corners run at once, 1 to {MAX_JOBS}")
    parser.add_argument("--folder", help=f"run folders go under this (default {RUNS}/BENCH[-no-compensation])")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must lie between 1 and {MAX_JOBS}")

    record = Path(args.record).resolve()
    compensated = not args.no_compensation
    try:
        read_record(record)
        corners = ngspice.pick([name for name in args.corners.split(",") if name])
    except (RecordError, SimulationError) as error:
        print(f"ota_step_run: {error}", file=sys.stderr)
        return 2
    if not corners:
        print("ota_step_run: no corner given", file=sys.stderr)
        return 2
    variant = args.bench + ("" if compensated else "-no-compensation")
    base = Path(args.folder) if args.folder else ROOT / RUNS / variant

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(lambda corner: attempt(args.bench, record, corner, base / corner["name"],
                                                        compensated), corners))

    status = 0
    for corner, (figures, reason) in zip(corners, outcomes):
        where = f"{variant} {corner['name']}"
        if reason:
            print(f"{where}: cannot run: {reason}", file=sys.stderr)
            status = 2
            continue
        shown = AC_SHOWN if args.bench == "ota_ac" else list(figures)
        for name in shown:
            print(f"{where}: {name} = {figures[name][0]:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
