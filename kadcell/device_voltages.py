"""Largest terminal voltages of every MOS device in an ngspice transient."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

GROUND = {"0", "gnd"}
LIMIT = 1.98
FORWARD = 0.3

# a higher vth counts more instants as off, so these are the largest the kit gives the switch
# cells' device sizes at any locked corner with up to LIMIT of source-body bias (doc/switch_stress.rst)
THRESHOLD = {"nfet": 1.098, "pfet": 1.471}

FIGURES = ("vgs", "vgd", "vds", "vdb", "vsb", "vgb", "fwd")
MODELS = {"nfet": [r"sky130_fd_pr__nfet_\w+"], "pfet": [r"sky130_fd_pr__pfet_\w+"]}
PASSIVES = [r"sky130_fd_pr__(cap|res)_\w+"]


class StressError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str


@dataclass(frozen=True)
class Stress:
    device: Device
    vgs: float
    vgd: float
    vds: float
    vdb: float
    vsb: float
    vgb: float | None
    fwd: float

    def margins(self, limit=LIMIT, forward=FORWARD):
        """(figure, value, value less its limit) of every figure judged."""
        found = []
        for figure in FIGURES:
            value = getattr(self, figure)
            if value is not None:
                found.append((figure, value, value - (forward if figure == "fwd" else limit)))
        return found

    def excess(self, limit=LIMIT, forward=FORWARD):
        return max(self.margins(limit, forward), key=lambda item: item[2])

    def over(self, limit=LIMIT, forward=FORWARD):
        return [(figure, value) for figure, value, margin in self.margins(limit, forward) if margin > 0]


def logical_lines(path, title=False):
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no netlist at {path}")
    raw_lines = path.read_text().splitlines()
    # ngspice takes the first line of a deck as its title, whatever it holds
    if title:
        raw_lines = raw_lines[1:]
    lines = []
    for raw in raw_lines:
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise StressError(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def without_parameters(words):
    for index, word in enumerate(words):
        if word.lower() == "params:":
            return words[:index]
    return words


def parse_netlist(paths):
    """Subcircuit bodies and top-level instance lines; the first file is a deck and starts with its title."""
    subckts, top, current = {}, [], None
    for number, path in enumerate(paths):
        control = False
        for line in logical_lines(path, title=number == 0):
            words = without_parameters(line.split())
            keyword = words[0].lower()
            if control:
                control = keyword != ".endc"
            elif keyword == ".control":
                control = True
            elif keyword == ".subckt":
                if len(words) < 2:
                    raise StressError(f"{path}: .subckt without a name")
                current = words[1].lower()
                ports = [w.lower() for w in words[2:] if "=" not in w]
                subckts[current] = (ports, [])
            elif keyword == ".ends":
                current = None
            elif keyword[0] in "xm":
                (subckts[current][1] if current else top).append(words)
    return subckts, top


def instance_parts(words):
    nodes = [w.lower() for w in words[1:] if "=" not in w]
    if len(nodes) < 2:
        raise StressError(f"instance {words[0]} names no subcircuit or model")
    return words[0].lower(), nodes[:-1], nodes[-1]


def flatten(subckts, top, models, passives=()):
    """MOS devices with their nets as ngspice names them, and the passives passed over.

    models maps a kind ("nfet" or "pfet") to the regular expressions of its model names.
    """
    devices, skipped = [], []

    def kind_of(target):
        for kind, patterns in models.items():
            if any(re.fullmatch(pattern, target) for pattern in patterns):
                return kind
        return None

    def walk(lines, prefix, nets):
        for words in lines:
            name, nodes, target = instance_parts(words)
            local = [nets.get(node, node if node in GROUND else prefix + node) for node in nodes]
            path = prefix + name
            kind = kind_of(target)
            if name.startswith("x") and target in subckts:
                ports, body = subckts[target]
                if len(ports) != len(local):
                    raise StressError(f"{path} gives {len(local)} nodes to {target}, which has {len(ports)} ports")
                walk(body, path + ".", dict(zip(ports, local)))
            elif kind:
                if len(local) != 4:
                    raise StressError(f"{path} has {len(local)} terminals where a MOS device has four (d g s b)")
                devices.append(Device(path, target, kind, *local))
            elif any(re.fullmatch(pattern, target) for pattern in passives):
                skipped.append(path)
            else:
                raise StressError(f"{path} instantiates {target}, which is neither a subcircuit nor a known device")

    walk(top, "", {})
    if not devices:
        raise StressError("the netlist holds no MOS device")
    return devices, skipped


def read_raw(path):
    """Voltages of an ASCII ngspice raw file, by lower-case node name."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no waveform file at {path}")
    text = path.read_text(errors="replace")
    if "Values:" not in text:
        raise StressError(f"{path} is not an ASCII ngspice raw file (no Values: section)")
    header, values = text.split("Values:", 1)
    fields = {}
    lines = header.splitlines()
    for line in lines:
        if line.startswith("Variables:"):
            break
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: header lacks the variable or point count") from None
    names = [entry.split()[1] for entry in lines[lines.index("Variables:") + 1:] if entry.strip()]
    if len(names) != count:
        raise StressError(f"{path}: {len(names)} variables listed, {count} declared")
    numbers = values.split()
    expected = points * (count + 1)
    if len(numbers) != expected:
        raise StressError(f"{path}: {len(numbers)} values where {points} points need {expected}, the file is cut short or garbled")
    try:
        table = [float(value) for position, value in enumerate(numbers) if position % (count + 1)]
    except ValueError as error:
        raise StressError(f"{path}: unreadable value ({error})") from None
    columns = {}
    for column, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name.lower())
        key = match.group(1) if match else name.lower()
        columns[key] = table[column::count]
    return columns


def judge(device, drain, gate, source, body, threshold):
    """Figures of one device from the waveforms of its four terminals."""
    # the netlist's drain and source are interchangeable, so the channel is off while
    # the gate is less than vth above the lower (nfet) or below the higher (pfet) of the two
    sign = 1.0 if device.kind == "nfet" else -1.0
    reverse_drain = reverse_source = forward = None
    gate_body = None
    for d, g, s, b in zip(drain, gate, source, body):
        rd, rs = sign * (d - b), sign * (s - b)
        reverse_drain = rd if reverse_drain is None else max(reverse_drain, rd)
        reverse_source = rs if reverse_source is None else max(reverse_source, rs)
        forward = max(-rd, -rs) if forward is None else max(forward, -rd, -rs)
        drive = g - min(d, s) if sign > 0 else max(d, s) - g
        if drive < threshold:
            value = abs(g - b)
            gate_body = value if gate_body is None else max(gate_body, value)
    return Stress(
        device,
        max(abs(g - s) for g, s in zip(gate, source)),
        max(abs(g - d) for g, d in zip(gate, drain)),
        max(abs(d - s) for d, s in zip(drain, source)),
        reverse_drain, reverse_source, gate_body, forward,
    )


def stresses(devices, waves, thresholds=THRESHOLD):
    length = len(waves.get("time", []))
    if length == 0:
        raise StressError("the waveform has no time points")

    def trace(node):
        if node in GROUND:
            return [0.0] * length
        if node not in waves:
            raise StressError(f"the waveform has no voltage for net {node}")
        return waves[node]

    return [judge(device, trace(device.drain), trace(device.gate), trace(device.source), trace(device.body),
                  thresholds[device.kind])
            for device in devices]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kadcell.device_voltages")
    parser.add_argument("raw", help="ASCII ngspice raw file of the transient")
    parser.add_argument("netlists", nargs="+", help="the bench deck (title line first) and the netlists it includes")
    parser.add_argument("--limit", type=float, default=LIMIT,
                        help="largest allowed |Vgs|, |Vgd|, |Vds|, off-state |Vgb| and junction reverse bias (V)")
    parser.add_argument("--forward", type=float, default=FORWARD, help="largest allowed junction forward bias (V)")
    parser.add_argument("--vth", nargs=2, action="append", default=[], metavar=("KIND", "VOLTS"),
                        help="threshold magnitude of nfet or pfet that separates on from off")
    parser.add_argument("--nfet", action="append", default=None,
                        help="regular expression of nfet model names (default sky130 nfet)")
    parser.add_argument("--pfet", action="append", default=None,
                        help="regular expression of pfet model names (default sky130 pfet)")
    args = parser.parse_args(argv)
    models = {"nfet": args.nfet or MODELS["nfet"], "pfet": args.pfet or MODELS["pfet"]}
    thresholds = dict(THRESHOLD)
    for kind, volts in args.vth:
        if kind not in thresholds:
            parser.error(f"--vth takes nfet or pfet, not {kind}")
        try:
            thresholds[kind] = float(volts)
        except ValueError:
            parser.error(f"--vth {kind} needs a number, not {volts}")

    try:
        devices, skipped = flatten(*parse_netlist(args.netlists), models, PASSIVES)
        table = stresses(devices, read_raw(args.raw), thresholds)
    except StressError as error:
        print(f"device voltages: cannot judge, {error}", file=sys.stderr)
        return 2

    print(f"{'device':40} {'kind':4} " + " ".join(f"{figure:>7}" for figure in FIGURES))
    for row in table:
        values = [getattr(row, figure) for figure in FIGURES]
        print(f"{row.device.name:40} {row.device.kind:4} "
              + " ".join("      -" if value is None else f"{value:7.3f}" for value in values))
    if skipped:
        print(f"not judged (capacitors and resistors): {', '.join(skipped)}")
    print(f"thresholds: nfet {thresholds['nfet']:g} V, pfet {thresholds['pfet']:g} V; "
          f"limits: {args.limit:g} V, forward {args.forward:g} V")

    failing = []
    for row in table:
        terminals = {"vgs": (row.device.gate, row.device.source), "vgd": (row.device.gate, row.device.drain),
                     "vds": (row.device.drain, row.device.source), "vdb": (row.device.drain, row.device.body),
                     "vsb": (row.device.source, row.device.body), "vgb": (row.device.gate, row.device.body)}
        for figure, value in row.over(args.limit, args.forward):
            nets = terminals.get(figure) or (row.device.drain, row.device.source, row.device.body)
            failing.append(f"over: {row.device.name} {figure} {value:.4f} {' '.join(nets)}")
    for line in failing:
        print(line)

    worst = max(table, key=lambda row: row.excess(args.limit, args.forward)[2])
    figure, value, excess = worst.excess(args.limit, args.forward)
    print(f"worst_device = {worst.device.name}")
    print(f"worst_figure = {figure}")
    print(f"worst_voltage = {value:.4f}")
    print(f"worst_excess = {excess:.4f}")
    if failing:
        print(f"device voltages: FAIL, {len(failing)} figures over their limits, worst {worst.device.name} "
              f"{figure} {value:.4f} V against {args.forward if figure == 'fwd' else args.limit} V")
        return 1
    print(f"device voltages: pass, {len(table)} devices within {args.limit} V and {args.forward} V forward")
    return 0


if __name__ == "__main__":
    sys.exit(main())
