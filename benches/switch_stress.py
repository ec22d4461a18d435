#!/usr/bin/env python3
"""Device voltages of the switch cells in a transient at ff_hot, judged by kadcell.device_voltages."""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kadcell import catalog, ngspice  # noqa: E402
from kadcell import device_voltages as dv  # noqa: E402
from kadcell.switches import BootstrapSwitch, BottomPlateSwitch  # noqa: E402

CORNER = "ff_hot"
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

VALUE = r"(-?\d+\.\d+|-)"
ROW = re.compile(rf"^(\S+)\s+([np]fet)\s+" + r"\s+".join([VALUE] * len(dv.FIGURES)) + r"\s*$")
OVER = re.compile(rf"^over: (\S+) ({'|'.join(dv.FIGURES)}) (-?\d+\.\d+) (.+)$")
FIGURE = re.compile(r"^(worst_device|worst_figure|worst_voltage|worst_excess) = (\S+)\s*$")
NUMBER = ngspice.NUMBER
CROSSCHECK = 2e-3
GATE = "xdut.gate"
RAILS = {"vdd", "0"}

# threshold runs: the drain at the source, where DIBL lowers vth least, and the
# source-body junction at no bias and at the reverse limit of the device-voltage check
THRESHOLD_DRAIN = 0.0
THRESHOLD_GATE = 0.8
THRESHOLD_BODY = (0.0, dv.LIMIT)


class BenchError(RuntimeError):
    pass


@dataclass
class Run:
    cell: str
    case: str
    folder: Path
    deck: Path
    netlist: Path
    output: str = ""


@dataclass
class Report:
    run: Run
    code: int
    table: dict
    figures: dict
    over: list
    known: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)
    checks: dict = field(default_factory=dict)


def sine_phase(peak_time):
    """Phase in degrees of an ngspice SIN source whose peak falls at peak_time."""
    return (90 - 360 * SIGNAL * peak_time) % 360


def clock(name, delay, vdd):
    return f"v{name} {name} 0 pulse(0 {vdd:g} {delay:g} {EDGE:g} {EDGE:g} {PHASE:g} {PERIOD:g})"


def cases(cell, vdd):
    """(case name, stimulus lines, instance line) of every run of a cell."""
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
            for word in fields[1:]:
                if "=" in word or word.startswith("sky130") or re.fullmatch(r"[-+.0-9eE]+[fpna]?", word):
                    break
                inner.add(word)
    return ports, sorted(inner - set(ports))


def outputs(cell):
    if isinstance(cell, BootstrapSwitch):
        return ["out"]
    return ["bpp", "bpn"] if cell.fixed else ["bp"]


def deck(cell, case, stimulus, instance, netlist, corner, models):
    ports, inner = nets(netlist.read_text(), cell.name)
    saves = [f"v({port})" for port in ports if port != "vss"] + [f"v(xdut.{net})" for net in inner]
    terminals = ["vin"] + outputs(cell)
    return "\n".join([
        f"* switch_stress {cell.name} {case} at {corner['name']}",
        f".lib \"{models}\" {corner['process']}",
        f".include \"{netlist.resolve()}\"",
        f".temp {corner['temp']:g}",
        f"vvdd vdd 0 {corner['vdd']:g}",
        *stimulus,
        instance,
        ".save " + " ".join(saves),
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        f"tran {STEP:g} {PERIODS * PERIOD:g}",
        "write run.raw",
        # ngspice's own view of the switch gate and of the charge device's body junction,
        # against which the check's figures are compared
        *[f"let gate_{net} = vecmax(abs(v({GATE}) - v({net})))" for net in terminals],
        *[f"print gate_{net}" for net in terminals],
        "let junction_charge = vecmax(v(xdut.top) - v(vdd))",
        "print junction_charge",
        ".endc",
        ".end",
        "",
    ])


def simulate(run):
    (run.folder / "run.raw").unlink(missing_ok=True)
    try:
        run.output = ngspice.run(run.deck.read_text(), run.folder, "deck")
    except ngspice.SimulationError as error:
        raise BenchError(f"{run.cell} {run.case}: {error}") from None
    if not (run.folder / "run.raw").is_file():
        raise BenchError(f"{run.cell} {run.case}: ngspice wrote no waveform")


def number(text):
    return None if text == "-" else float(text)


def judge(run, limit, forward=dv.FORWARD):
    """Run the device-voltage check; returns its exit status, table, worst figures and over-limit rows."""
    command = [sys.executable, "-m", "kadcell.device_voltages", str(run.folder / "run.raw"), str(run.deck),
               str(run.netlist), "--limit", str(limit), "--forward", str(forward)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (run.folder / "check.log").write_text(result.stdout + result.stderr)
    if result.returncode not in (0, 1):
        raise BenchError(f"{run.cell} {run.case}: the check cannot judge: {result.stderr.strip()}")
    table, figures, over = {}, {}, []
    for line in result.stdout.splitlines():
        text = line.strip()
        if match := ROW.match(text):
            table[match.group(1)] = dict(zip(dv.FIGURES, (number(value) for value in match.groups()[2:])))
        elif match := OVER.match(text):
            over.append((match.group(1), match.group(2), float(match.group(3)), tuple(match.group(4).split())))
        elif match := FIGURE.match(text):
            figures[match.group(1)] = match.group(2)
    if len(figures) != 4 or not table:
        raise BenchError(f"{run.cell} {run.case}: the check printed no table or no worst device")

    # the check's own summary must agree with its table
    worst = max((value - (forward if figure == "fwd" else limit), device, figure)
                for device, row in table.items() for figure, value in row.items() if value is not None)
    excess = float(figures["worst_excess"])
    if not math.isfinite(excess) or abs(worst[0] - excess) > 1e-3:
        raise BenchError(f"{run.cell} {run.case}: the worst excess {excess} does not match the table")
    listed = {(device, figure) for device, figure, _, _ in over}
    found = {(device, figure) for device, row in table.items() for figure, value in row.items()
             if value is not None and round(value, 3) > (forward if figure == "fwd" else limit) + 1e-3}
    if not found <= listed or (result.returncode == 1) != bool(over):
        raise BenchError(f"{run.cell} {run.case}: the check's over-limit list does not match its table")
    return result.returncode, table, figures, over


def printed(output, name):
    match = re.search(rf"^{name} = ({NUMBER})\s*$", output, re.M)
    if not match:
        raise BenchError(f"ngspice printed no {name}")
    return float(match.group(1))


def crosscheck(run, table, known, terminals):
    """The check's switch gate voltage and charge-device junction against ngspice's own vectors, in V."""
    try:
        gate = max(printed(run.output, f"gate_{net}") for net in terminals)
        junction = printed(run.output, "junction_charge")
    except BenchError as error:
        raise BenchError(f"{run.cell} {run.case}: {error}") from None
    switches = [max(row["vgs"], row["vgd"]) for device, row in table.items()
                if known.get(device, "").startswith("switch")]
    charges = [max(row["vdb"], row["vsb"]) for device, row in table.items() if known.get(device) == "charge"]
    if not switches:
        raise BenchError(f"{run.cell} {run.case}: no switch device found in the check's table")
    if not charges:
        raise BenchError(f"{run.cell} {run.case}: no charge device found in the check's table")
    result = {"switch_gate": (max(switches), gate), "charge_junction": (max(charges), junction)}
    for name, (checked, simulated) in result.items():
        if abs(checked - simulated) > CROSSCHECK:
            raise BenchError(f"{run.cell} {run.case}: the check gives {name} {checked:.4f} V, "
                             f"ngspice {simulated:.4f} V")
    return result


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


def devices_of(run):
    try:
        found, _ = dv.flatten(*dv.parse_netlist([run.deck, run.netlist]), dv.MODELS, dv.PASSIVES)
    except dv.StressError as error:
        raise BenchError(f"{run.cell} {run.case}: {error}") from None
    return {device.name: device for device in found}


def boosted(report):
    """Devices of the switch and every device with a terminal on the boosted gate net."""
    return sorted(name for name, device in report.devices.items()
                  if report.known.get(name, "").startswith("switch")
                  or GATE in (device.drain, device.gate, device.source, device.body))


def thresholds(schematics, corners, folder):
    """Largest model vth of each kind over the geometries of the schematics, by corner and body bias."""
    def kind_of(model):
        return next((kind for kind, patterns in dv.MODELS.items() if re.fullmatch(patterns[0], model)), None)

    geometries = set()
    for path in schematics:
        for line in Path(path).read_text().splitlines():
            fields = line.split()
            if len(fields) >= 6 and fields[0][0] in "Xx" and kind_of(fields[5]):
                size = dict(word.split("=", 1) for word in fields[6:] if "=" in word)
                try:
                    geometries.add((kind_of(fields[5]), fields[5], float(size["w"]), float(size["l"])))
                except (KeyError, ValueError):
                    raise BenchError(f"{path}: {fields[0]} has no numeric w and l") from None
    if not geometries:
        raise BenchError("the schematics hold no MOS device")
    geometries = sorted(geometries)
    models = ngspice.model_library()
    result = {}
    for corner in corners:
        lines = [f"* switch_stress thresholds at {corner['name']}", f".lib \"{models}\" {corner['process']}",
                 f".temp {corner['temp']:g}", f"vd d 0 {THRESHOLD_DRAIN:g}", f"vg g 0 {THRESHOLD_GATE:g}",
                 f"vdp dp 0 {-THRESHOLD_DRAIN:g}", f"vgp gp 0 {-THRESHOLD_GATE:g}"]
        names_by_key = {}
        for bias_index, bias in enumerate(THRESHOLD_BODY):
            lines += [f"vb{bias_index} b{bias_index} 0 {-bias:g}", f"vbp{bias_index} bp{bias_index} 0 {bias:g}"]
            for index, (kind, model, width, length) in enumerate(geometries):
                nodes = f"d g 0 b{bias_index}" if kind == "nfet" else f"dp gp 0 bp{bias_index}"
                lines.append(f"xm{index}b{bias_index} {nodes} {model} w={width:g} l={length:g}")
                names_by_key[(kind, width, length, bias)] = (f"vth_{index}_{bias_index}",
                                                             f"@m.xm{index}b{bias_index}.m{model}[vth]")
        lines += [".control", "set num_threads=1", "op"]
        for name, vector in names_by_key.values():
            lines += [f"let {name} = abs({vector})", f"print {name}"]
        lines += [".endc", ".end", ""]
        try:
            output = ngspice.run("\n".join(lines), Path(folder) / corner["name"], "thresholds")
            values = ngspice.figures(output, [name for name, _ in names_by_key.values()])
        except ngspice.SimulationError as error:
            raise BenchError(f"thresholds at {corner['name']}: {error}") from None
        for (kind, width, length, bias), (name, _) in names_by_key.items():
            result[(corner["name"], kind, width, length, bias)] = values[name]
    return result


def stress(cells, out, schematic, netlist_pattern, limit, jobs):
    """Simulate and judge every run of the cells; returns the exit status and a report per run."""
    corner = ngspice.pick([CORNER])[0]
    models = ngspice.model_library()
    runs = []
    for name in cells:
        try:
            cell = catalog.find(name)
        except KeyError as error:
            raise BenchError(error.args[0]) from None
        netlist = ROOT / netlist_pattern.format(cell=name)
        if not netlist.is_file():
            raise BenchError(f"no netlist at {netlist}; run signoff extract signoff/frontend.toml {name}")
        for case, stimulus, instance in cases(cell, corner["vdd"]):
            folder = ROOT / out / name / case
            folder.mkdir(parents=True, exist_ok=True)
            path = folder / "deck.sp"
            path.write_text(deck(cell, case, stimulus, instance, netlist, corner, models))
            runs.append(Run(name, case, folder, path, netlist))

    def examine(run):
        simulate(run)
        code, table, figures, over = judge(run, limit)
        report = Report(run, code, table, figures, over)
        report.known = names(ROOT / schematic.format(cell=run.cell), run.netlist)
        report.devices = devices_of(run)
        if set(report.devices) != set(table):
            raise BenchError(f"{run.cell} {run.case}: the check's table and the netlist name different devices")
        report.checks = crosscheck(run, table, report.known, ["vin"] + outputs(catalog.find(run.cell)))
        return report

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        reports = list(pool.map(examine, runs))
    return max(report.code for report in reports), reports


def over_nets(report):
    """Nets other than the rails that take part in an over-limit figure."""
    return sorted({net.removeprefix("xdut.") for _, _, _, nets in report.over for net in nets} - RAILS)


def boosted_over(report):
    """Largest value of every over-limit figure of a boosted device, by schematic device and figure."""
    lifted = set(boosted(report))
    found = {}
    for device, figure, value, _ in report.over:
        if device in lifted:
            key = (report.known.get(device, "unmatched"), figure)
            found[key] = max(found.get(key, value), value)
    return found


def show(reports, limit, count):
    print(f"{'cell':26} {'run':5} {'device':10} {'schematic':14} " + " ".join(f"{f:>6}" for f in dv.FIGURES))
    for report in reports:
        run = report.run
        ordered = sorted(report.table.items(), reverse=True,
                         key=lambda item: max(value - (dv.FORWARD if figure == "fwd" else limit)
                                              for figure, value in item[1].items() if value is not None))
        for index, (device, row) in enumerate(ordered[:count]):
            label = f"{run.cell:26} {run.case:5}" if index == 0 else " " * 32
            values = " ".join("     -" if row[f] is None else f"{row[f]:6.3f}" for f in dv.FIGURES)
            print(f"{label} {device.removeprefix('xdut.'):10} {report.known.get(device, 'unmatched'):14} {values}")
    for report in reports:
        prefix = f"{report.run.cell}.{report.run.case}"
        print()
        for name, (checked, simulated) in report.checks.items():
            print(f"{prefix}.{name}_v = {checked:.4f} (ngspice {simulated:.4f})")
        print(f"{prefix}.worst = {report.figures['worst_device'].removeprefix('xdut.')} "
              f"{report.figures['worst_figure']} {report.figures['worst_voltage']}")
        devices = {device for device, _, _, _ in report.over}
        print(f"{prefix}.over_devices = {len(devices)} of {len(report.table)}")
        print(f"{prefix}.over_nets = {' '.join(over_nets(report))}")
        lifted = sorted({report.known.get(name, 'unmatched') for name in boosted(report)})
        print(f"{prefix}.boosted = {' '.join(lifted)}")
        for (device, figure), value in sorted(boosted_over(report).items()):
            print(f"{prefix}.boosted_over {device} {figure} {value:.4f}")


def bench(argv=None):
    parser = argparse.ArgumentParser(prog="benches/switch_stress.py")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--schematic", default="netlists/{cell}.spice")
    parser.add_argument("--out", default="build/bench/switch_stress")
    parser.add_argument("--limit", type=float, default=dv.LIMIT)
    parser.add_argument("--show", type=int, default=5, help="devices listed for each run, worst first")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    parser.add_argument("--thresholds", action="store_true",
                        help="print the kit's vth over the cells' device sizes at every locked corner instead")
    args = parser.parse_args(argv)

    try:
        if args.thresholds:
            schematics = [ROOT / args.schematic.format(cell=name) for name in args.cells]
            values = thresholds(schematics, ngspice.corners().values(), ROOT / args.out / "thresholds")
            print_thresholds(values)
            return 0, []
        status, reports = stress(args.cells, args.out, args.schematic, args.netlist, args.limit, args.jobs)
        show(reports, args.limit, args.show)
    except (BenchError, ngspice.SimulationError, OSError) as error:
        print(f"switch_stress: {error}", file=sys.stderr)
        return 2, []
    if status:
        print(f"switch_stress: devices exceed {args.limit} V or {dv.FORWARD} V forward")
    return status, reports


def print_thresholds(values):
    print(f"{'corner':8} {'kind':5} {'w':>6} {'l':>6} " + " ".join(f"{'vsb ' + format(b, 'g'):>9}"
                                                               for b in THRESHOLD_BODY))
    keys = sorted({key[:4] for key in values})
    for corner, kind, width, length in keys:
        row = " ".join(f"{values[(corner, kind, width, length, bias)]:9.4f}" for bias in THRESHOLD_BODY)
        print(f"{corner:8} {kind:5} {width:6g} {length:6g} {row}")
    for kind in ("nfet", "pfet"):
        for bias in THRESHOLD_BODY:
            best = max((value, key) for key, value in values.items() if key[1] == kind and key[4] == bias)
            corner, _, width, length, _ = best[1]
            print(f"{kind}.vth_max_vsb{bias:g} = {best[0]:.4f} ({corner}, w={width:g} l={length:g})")


def main(argv=None):
    status, _ = bench(argv)
    return status


if __name__ == "__main__":
    sys.exit(main())
