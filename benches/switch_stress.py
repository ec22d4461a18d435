#!/usr/bin/env python3
"""Device voltages of the switch cells in a transient at ff_hot, judged by kadcell.device_voltages."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kadcell import catalog  # noqa: E402
from kadcell.switches import BootstrapSwitch, BottomPlateSwitch  # noqa: E402

CORNER = {"name": "ff_hot", "process": "ff", "vdd": 1.98, "temp": 85}
PERIOD = 50e-9
PHASE = 22e-9
EDGE = 100e-12
START = 1e-9
GAP = 1.5e-9
SIGNAL = 10e6
MIDDLE, AMPLITUDE = 0.9, 0.5
VREFP, VREFN = 1.4, 0.4
LOAD = 0.6e-12
STEP = 2e-12
PERIODS = 3

ROW = re.compile(r"^(\S+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s*$")
FIGURE = re.compile(r"^(worst_device|worst_voltage) = (\S+)\s*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CROSSCHECK = 2e-3


class BenchError(RuntimeError):
    pass


@dataclass
class Run:
    cell: str
    case: str
    folder: Path
    deck: Path
    netlist: Path


def sine_phase(peak_time):
    """Phase in degrees of an ngspice SIN source whose peak falls at peak_time."""
    return (90 - 360 * SIGNAL * peak_time) % 360


def clock(name, delay, vdd):
    return f"v{name} {name} 0 pulse(0 {vdd:g} {delay:g} {EDGE:g} {EDGE:g} {PHASE:g} {PERIOD:g})"


def cases(cell):
    """(case name, stimulus lines, instance line) of every run of a cell."""
    vdd = CORNER["vdd"]
    phi1_fall = START + EDGE + PHASE + EDGE / 2
    if isinstance(cell, BootstrapSwitch):
        # the input peaks as the switch opens, so the gate is highest when it is pulled down
        lines = [f"vvin vin 0 sin({MIDDLE:g} {AMPLITUDE:g} {SIGNAL:g} 0 0 {sine_phase(phi1_fall):.4f})",
                 clock("phi", START, vdd), f"cload out 0 {LOAD:g}"]
        return [("sine", lines, f"xdut vin out phi vdd 0 {cell.name}")]
    if isinstance(cell, BottomPlateSwitch):
        # the input peaks as phase 1 starts, so the plate jumps from a reference to a far input level
        phi2_delay = phi1_fall + GAP - EDGE / 2
        common = [f"vvin vin 0 sin({MIDDLE:g} {AMPLITUDE:g} {SIGNAL:g} 0 0 {sine_phase(START + EDGE / 2):.4f})",
                  clock("phi1", START, vdd), clock("phi2", phi2_delay, vdd),
                  f"vvrefp vrefp 0 {VREFP:g}", f"vvrefn vrefn 0 {VREFN:g}"]
        ports = " ".join("0" if port == "vss" else port for port in cell.ports)
        if cell.fixed:
            lines = common + [f"cloadp bpp 0 {LOAD / 2:g}", f"cloadn bpn 0 {LOAD / 2:g}"]
            return [("fixed", lines, f"xdut {ports} {cell.name}")]
        runs = []
        for bit in (0, 1):
            lines = common + [f"vd d 0 {bit * vdd:g}", f"cload bp 0 {LOAD:g}"]
            runs.append((f"d{bit}", lines, f"xdut {ports} {cell.name}"))
        return runs
    raise BenchError(f"{cell.name} is neither a bootstrapped switch nor a bottom-plate switch")


def nets(text, name):
    """Ports and inner nets of the subcircuit in an extracted netlist."""
    match = re.search(rf"^\.subckt {re.escape(name)} (.*)$", text, re.M | re.I)
    if not match:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    ports = match.group(1).split()
    inner = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "XxCc":
            for field in fields[1:]:
                if "=" in field or field.startswith("sky130") or re.fullmatch(r"[-+.0-9eE]+[fpna]?", field):
                    break
                inner.add(field)
    return ports, sorted(inner - set(ports))


def outputs(cell):
    if isinstance(cell, BootstrapSwitch):
        return ["out"]
    return ["bpp", "bpn"] if cell.fixed else ["bp"]


def deck(cell, case, stimulus, instance, netlist):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    models = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not models.is_file():
        raise BenchError(f"no model library at {models}")
    text = netlist.read_text()
    ports, inner = nets(text, cell.name)
    saves = [f"v({port})" for port in ports if port != "vss"] + [f"v(xdut.{net})" for net in inner]
    stop = PERIODS * PERIOD
    return "\n".join([
        f"* switch_stress {cell.name} {case} at {CORNER['name']}",
        f".lib \"{models}\" {CORNER['process']}",
        f".include \"{netlist.resolve()}\"",
        f".temp {CORNER['temp']:g}",
        f"vvdd vdd 0 {CORNER['vdd']:g}",
        *stimulus,
        instance,
        ".save " + " ".join(saves),
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        f"tran {STEP:g} {stop:g}",
        "write run.raw",
        # ngspice's own view of the switch gate, against which the check's figure is compared
        *[f"let gate_{net} = vecmax(abs(v(xdut.gate) - v({net})))" for net in ["vin"] + outputs(cell)],
        *[f"print gate_{net}" for net in ["vin"] + outputs(cell)],
        ".endc",
        ".end",
        "",
    ])


def simulate(run):
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", run.deck.name], cwd=run.folder, env=env, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    log = result.stdout + result.stderr
    (run.folder / "run.log").write_text(log)
    if result.returncode or re.search(r"^\s*error\b|singular matrix|timestep too small", log, re.I | re.M):
        raise BenchError(f"{run.cell} {run.case}: ngspice failed, see {run.folder / 'run.log'}")
    if not (run.folder / "run.raw").is_file():
        raise BenchError(f"{run.cell} {run.case}: ngspice wrote no waveform")


def judge(run, limit):
    """Run the device-voltage check; returns its exit status and its parsed table and figures."""
    command = [sys.executable, "-m", "kadcell.device_voltages", str(run.folder / "run.raw"), str(run.deck),
               str(run.netlist), "--limit", str(limit)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (run.folder / "check.log").write_text(result.stdout + result.stderr)
    if result.returncode not in (0, 1):
        raise BenchError(f"{run.cell} {run.case}: the check cannot judge: {result.stderr.strip()}")
    table, figures = {}, {}
    for line in result.stdout.splitlines():
        match = ROW.match(line.strip())
        if match:
            table[match.group(1)] = tuple(float(value) for value in match.group(2, 3, 4))
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    if "worst_device" not in figures or "worst_voltage" not in figures or not table:
        raise BenchError(f"{run.cell} {run.case}: the check printed no table or no worst device")
    worst = float(figures["worst_voltage"])
    if not math.isfinite(worst) or abs(max(max(row) for row in table.values()) - worst) > 1e-3:
        raise BenchError(f"{run.cell} {run.case}: the worst voltage {worst} does not match the table")
    return result.returncode, table, figures


def crosscheck(run, table, known, nets):
    """The check's largest gate voltage of the switches against ngspice's, in V."""
    log = (run.folder / "run.log").read_text()
    found = []
    for net in nets:
        match = re.search(rf"^gate_{net} = ({NUMBER})\s*$", log, re.M)
        if not match:
            raise BenchError(f"{run.cell} {run.case}: ngspice printed no gate_{net}")
        found.append(float(match.group(1)))
    rows = [max(vgs, vgd) for device, (vgs, vgd, _) in table.items() if known.get(device, "").startswith("switch")]
    if not rows:
        raise BenchError(f"{run.cell} {run.case}: no switch device found in the check's table")
    checked, simulated = max(rows), max(found)
    if abs(checked - simulated) > CROSSCHECK:
        raise BenchError(f"{run.cell} {run.case}: the check gives the switch {checked:.4f} V, "
                         f"ngspice {simulated:.4f} V")
    return checked, simulated


def names(schematic, extracted):
    """Schematic name of every device of the extracted netlist, matched by model, gate and channel nets."""
    by_nets = {}
    for line in schematic.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "Xx" and "fet" in fields[5]:
            key = (fields[5], fields[2], frozenset((fields[1], fields[3])))
            by_nets.setdefault(key, []).append(fields[0][1:])
    found = {}
    for line in extracted.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "Xx" and "fet" in fields[5]:
            key = (fields[5], fields[2], frozenset((fields[1], fields[3])))
            found["xdut." + fields[0].lower()] = "/".join(by_nets.get(key, ["unmatched"]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/switch_stress.py")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--schematic", default="netlists/{cell}.spice")
    parser.add_argument("--out", default="build/bench/switch_stress")
    parser.add_argument("--limit", type=float, default=1.98)
    parser.add_argument("--show", type=int, default=5, help="devices listed for each run, worst first")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)

    status = 0
    try:
        runs = []
        for name in args.cells:
            try:
                cell = catalog.find(name)
            except KeyError as error:
                raise BenchError(error.args[0]) from None
            netlist = ROOT / args.netlist.format(cell=name)
            if not netlist.is_file():
                raise BenchError(f"no netlist at {netlist}; run signoff extract signoff/frontend.toml {name}")
            for case, stimulus, instance in cases(cell):
                folder = ROOT / args.out / name / case
                folder.mkdir(parents=True, exist_ok=True)
                (folder / ".spiceinit").write_text("set num_threads=1\n")
                path = folder / "deck.sp"
                path.write_text(deck(cell, case, stimulus, instance, netlist))
                runs.append(Run(name, case, folder, path, netlist))

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            list(pool.map(simulate, runs))

        print(f"{'cell':28} {'run':6} {'worst device':18} {'schematic':14} {'vgs':>6} {'vgd':>6} {'vds':>6}")
        for run in runs:
            code, table, figures = judge(run, args.limit)
            status = max(status, code)
            known = names(ROOT / args.schematic.format(cell=run.cell), run.netlist)
            ordered = sorted(table.items(), key=lambda item: max(item[1]), reverse=True)[:args.show]
            for index, (device, (vgs, vgd, vds)) in enumerate(ordered):
                label = f"{run.cell:28} {run.case:6}" if index == 0 else " " * 35
                print(f"{label} {device:18} {known.get(device, 'unmatched'):14} {vgs:6.3f} {vgd:6.3f} {vds:6.3f}")
            checked, simulated = crosscheck(run, table, known, ["vin"] + outputs(catalog.find(run.cell)))
            print(f"{run.cell}.{run.case}.switch_gate_v = {checked:.4f} (ngspice {simulated:.4f})")
            print(f"{run.cell}.{run.case}.worst_voltage = {figures['worst_voltage']}")
    except (BenchError, OSError) as error:
        print(f"switch_stress: {error}", file=sys.stderr)
        return 2
    if status:
        print(f"switch_stress: a device exceeds {args.limit} V")
    return status


if __name__ == "__main__":
    sys.exit(main())
