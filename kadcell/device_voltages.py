"""Largest terminal voltages of every MOS device in an ngspice transient."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

GROUND = {"0", "gnd"}


class StressError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Stress:
    device: Device
    vgs: float
    vgd: float
    vds: float

    @property
    def worst(self):
        return max(self.vgs, self.vgd, self.vds)


def logical_lines(path):
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no netlist at {path}")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise StressError(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_netlist(paths):
    """Subcircuit bodies and top-level instance lines from one or more files."""
    subckts, top, current = {}, [], None
    for path in paths:
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise StressError(f"{path}: .subckt without a name")
                current = words[1].lower()
                ports = [w.lower() for w in words[2:] if "=" not in w]
                subckts[current] = (ports, [])
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x"):
                (subckts[current][1] if current else top).append(words)
    return subckts, top


def instance_parts(words):
    nodes = [w.lower() for w in words[1:] if "=" not in w]
    if len(nodes) < 2:
        raise StressError(f"instance {words[0]} names no subcircuit")
    return words[0].lower(), nodes[:-1], nodes[-1]


def flatten(subckts, top, models, passives=()):
    """MOS devices with their nets as ngspice names them, and the passives passed over."""
    devices, skipped = [], []

    def walk(lines, prefix, nets):
        for words in lines:
            name, nodes, target = instance_parts(words)
            local = [nets.get(node, node if node in GROUND else prefix + node) for node in nodes]
            path = prefix + name
            if target in subckts:
                ports, body = subckts[target]
                if len(ports) != len(local):
                    raise StressError(f"{path} gives {len(local)} nodes to {target}, which has {len(ports)} ports")
                walk(body, path + ".", dict(zip(ports, local)))
            elif any(re.fullmatch(pattern, target) for pattern in models):
                if len(local) < 3:
                    raise StressError(f"{path} has fewer than three terminals")
                devices.append(Device(path, target, *local[:3]))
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


def stresses(devices, waves):
    length = len(waves.get("time", []))
    if length == 0:
        raise StressError("the waveform has no time points")

    def trace(node):
        if node in GROUND:
            return [0.0] * length
        if node not in waves:
            raise StressError(f"the waveform has no voltage for net {node}")
        return waves[node]

    result = []
    for device in devices:
        drain, gate, source = trace(device.drain), trace(device.gate), trace(device.source)
        result.append(Stress(
            device,
            max(abs(g - s) for g, s in zip(gate, source)),
            max(abs(g - d) for g, d in zip(gate, drain)),
            max(abs(d - s) for d, s in zip(drain, source)),
        ))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kadcell.device_voltages")
    parser.add_argument("raw", help="ASCII ngspice raw file of the transient")
    parser.add_argument("netlists", nargs="+", help="the bench deck and the netlists it includes")
    parser.add_argument("--limit", type=float, default=1.98, help="largest allowed |Vgs|, |Vgd|, |Vds| (V)")
    parser.add_argument("--model", action="append", default=None,
                        help="regular expression of MOS model names (default sky130 nfet and pfet)")
    args = parser.parse_args(argv)
    models = args.model or [r"sky130_fd_pr__[np]fet_\w+"]
    passives = [r"sky130_fd_pr__(cap|res)_\w+"]

    try:
        devices, skipped = flatten(*parse_netlist(args.netlists), models, passives)
        table = stresses(devices, read_raw(args.raw))
    except StressError as error:
        print(f"device voltages: cannot judge, {error}", file=sys.stderr)
        return 2

    print(f"{'device':40} {'vgs':>7} {'vgd':>7} {'vds':>7}")
    for row in table:
        print(f"{row.device.name:40} {row.vgs:7.3f} {row.vgd:7.3f} {row.vds:7.3f}")
    if skipped:
        print(f"not judged (capacitors and resistors): {', '.join(skipped)}")
    worst = max(table, key=lambda row: row.worst)
    print(f"worst_device = {worst.device.name}")
    print(f"worst_voltage = {worst.worst:.4f}")
    if worst.worst > args.limit:
        print(f"device voltages: FAIL, {worst.device.name} sees {worst.worst:.4f} V against {args.limit} V")
        return 1
    print(f"device voltages: pass, {len(table)} devices within {args.limit} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
