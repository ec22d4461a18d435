#!/usr/bin/env python3
"""DC testbench of a cascoded mirror on its extracted netlist: current ratio error and output resistance."""

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kadcell import catalog, ngspice  # noqa: E402
from kadcell.ngspice import SimulationError as BenchError  # noqa: E402

UNIT_CURRENT = 10e-6

# outputs are held at the swing limits of the stage; the NMOS cascode gate follows the corner, as a
# replica bias would, because no single value keeps 50 mV on both devices at ss_cold and at ff_hot
BIAS = {
    "n": {"vout": 0.385, "vcasc": {"tt": 0.95, "ss_cold": 1.0, "ff_hot": 0.9}},
    "p": {"vout": 1.115, "vcasc": {"tt": 1.3, "ss_cold": 1.3, "ff_hot": 1.3}},
}



@dataclass
class Stack:
    cascode: str
    mirror: str


def load_corners(path=ngspice.LIMITS):
    return ngspice.corners(path)


def read_stacks(text, cell):
    """Pair every cascode device with the mirror device under it, for each branch of the cell."""
    devices = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower() in (".subckt", ".ends"):
            continue
        if fields[0][0] in "CcRr":
            continue
        if (fields[0][0] not in "Xx" or len(fields) < 6 or fields[5] != device_model(cell)
                or any("=" in net for net in fields[1:5])):
            raise BenchError(f"line {number}: unread netlist line {line.strip()!r}")
        devices.append((fields[0], fields[1], fields[2], fields[3], fields[4]))
    if not devices:
        raise BenchError(f"{cell.name}: the netlist holds no device")

    mirrors = {}
    for name, drain, gate, source, _ in devices:
        if gate == "in" and cell.rail in (drain, source):
            other = source if drain == cell.rail else drain
            if other != cell.rail:
                mirrors.setdefault(other, []).append(name)

    stacks = {}
    for branch, ratio in zip(cell.branches(), cell.ratios):
        found = []
        for name, drain, gate, source, _ in devices:
            if gate != "vcasc" or branch not in (drain, source):
                continue
            mid = source if drain == branch else drain
            under = mirrors.get(mid, [])
            if len(under) != 1:
                raise BenchError(f"{cell.name}: cascode {name} of {branch} stands on {len(under)} mirror devices")
            found.append(Stack(name, under[0]))
        if len(found) != 2 * ratio:
            raise BenchError(f"{cell.name}: {branch} has {len(found)} stacks, the ratio list asks for {2 * ratio}")
        stacks[branch] = found
    return stacks


def device_model(cell):
    return "sky130_fd_pr__nfet_01v8" if cell.kind == "n" else "sky130_fd_pr__pfet_01v8"


def probe(device, model, value):
    return f"@m.x1.{device.lower()}.m{model}[{value}]"


def deck(cell, corner, netlist, stacks, unit_current=UNIT_CURRENT, hold=None, cascode=None):
    kind = cell.kind
    model = device_model(cell)
    models = ngspice.model_library()
    vdd = corner["vdd"]
    distance = cascode
    if distance is None:
        try:
            distance = BIAS[kind]["vcasc"][corner["name"]]
        except KeyError:
            raise BenchError(f"no cascode bias for corner {corner['name']}; give --vcasc") from None
    vcasc = distance if kind == "n" else vdd - distance
    outputs = cell.branches()[1:]
    held = {name: BIAS[kind]["vout"] for name in outputs}
    for name, volts in (hold or {}).items():
        if name not in held:
            raise BenchError(f"{cell.name} has no output {name}")
        held[name] = volts
    reference = cell.ratios[0] * unit_current
    rail = "0" if kind == "n" else "vdd"

    lines = [
        f"* mirror_dc {cell.name} at {corner['name']}",
        f".lib \"{models}\" {corner['process']}",
        f".include \"{netlist}\"",
        f".temp {corner['temp']:g}",
        ".options reltol=1e-6 abstol=1e-15 itl1=500 itl2=200",
        f"vdd vdd 0 {vdd:g}",
        f"x1 {' '.join(cell.branches())} vcasc {rail} {cell.name}",
        f"vcasc vcasc 0 {vcasc:g}",
        f"iref vdd in {reference:g}" if kind == "n" else f"iref in 0 {reference:g}",
    ]
    lines += [f"v{name} {name} 0 dc {held[name]:g} ac 0" for name in outputs]
    lines += [".control", "set num_threads=1", "op", "print v(in)"]
    lines += [f"print i(v{name})" for name in outputs]
    for name in outputs:
        for stack in stacks[name]:
            for value in ("gm", "gds", "gmbs"):
                lines.append(f"print {probe(stack.cascode, model, value)}")
            lines.append(f"print {probe(stack.mirror, model, 'gds')}")
        for device in (stacks[name][0].cascode, stacks[name][0].mirror):
            lines += [f"print {probe(device, model, value)}" for value in ("vds", "vdsat")]
    for name in outputs:
        lines += [f"alter @v{name}[acmag] = 1", "ac lin 1 1 1",
                  f"let rout_{name} = 1/mag(v{name}#branch)", f"print rout_{name}",
                  f"alter @v{name}[acmag] = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), {"vdd": vdd, "vcasc": vcasc, "hold": held, "reference": reference}


def expected_names(cell, stacks):
    model = device_model(cell)
    outputs = cell.branches()[1:]
    names = ["v(in)"] + [f"i(v{name})" for name in outputs]
    for name in outputs:
        for stack in stacks[name]:
            names += [probe(stack.cascode, model, value) for value in ("gm", "gds", "gmbs")]
            names.append(probe(stack.mirror, model, "gds"))
        for device in (stacks[name][0].cascode, stacks[name][0].mirror):
            names += [probe(device, model, value) for value in ("vds", "vdsat")]
    names += [f"rout_{name}" for name in outputs]
    return names


parse = ngspice.read


def figures(cell, stacks, values, bias):
    model = device_model(cell)
    sense = -1 if cell.kind == "n" else 1
    unit = bias["reference"] / cell.ratios[0]
    rows = []
    for name, ratio in zip(cell.branches()[1:], cell.ratios[1:]):
        current = sense * values[f"i(v{name})"]
        conductance = 0.0
        for stack in stacks[name]:
            gm, gds, gmbs = (values[probe(stack.cascode, model, v).lower()] for v in ("gm", "gds", "gmbs"))
            gds_mirror = values[probe(stack.mirror, model, "gds").lower()]
            if min(gm, gds, gds_mirror) <= 0:
                raise BenchError(f"{stack.cascode}: operating point gives gm {gm}, gds {gds}, mirror gds {gds_mirror}")
            resistance = (gm + gmbs) / (gds * gds_mirror) + 1 / gds + 1 / gds_mirror
            conductance += 1 / resistance
        margins, saturation = [], 0.0
        for device in (stacks[name][0].cascode, stacks[name][0].mirror):
            vds, vdsat = (abs(values[probe(device, model, v).lower()]) for v in ("vds", "vdsat"))
            margins.append(vds - vdsat)
            saturation += vdsat
        rows.append({
            "output": name,
            "ratio": ratio,
            "held_v": bias["hold"][name],
            "vdsat_sum_v": saturation,
            "cascode_margin_mv": 1000 * margins[0],
            "mirror_margin_mv": 1000 * margins[1],
            "current_ua": current * 1e6,
            "error_pct": 100 * (current / (ratio * unit) - 1),
            "rout_mohm": values[f"rout_{name}"] / 1e6,
            "hand_mohm": 1 / conductance / 1e6,
        })
    return rows


def run(cell, corner, netlist, folder, unit_current=UNIT_CURRENT, hold=None, cascode=None):
    stacks = read_stacks(Path(netlist).read_text(), cell)
    text, bias = deck(cell, corner, Path(netlist).resolve(), stacks, unit_current, hold, cascode)
    output = ngspice.run(text, folder, "deck")
    values = parse(output, expected_names(cell, stacks))
    rows = figures(cell, stacks, values, bias)
    summary = {"cell": cell.name, "corner": corner["name"], "vin": values["v(in)"], **bias, "outputs": rows}
    (folder / "figures.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/mirror_dc.py")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--out", default="build/bench/mirror_dc")
    parser.add_argument("--hold", action="append", default=[], metavar="OUTPUT=VOLTS",
                        help="hold one output at another voltage than the default of its type")
    parser.add_argument("--vcasc", type=float, metavar="VOLTS",
                        help="cascode gate bias measured from the rail, for every corner")
    args = parser.parse_args(argv)

    try:
        hold = {}
        for item in args.hold:
            name, _, volts = item.partition("=")
            try:
                hold[name] = float(volts)
            except ValueError:
                raise BenchError(f"--hold {item!r} is not OUTPUT=VOLTS") from None
        chosen = ngspice.pick(args.corners.split(","))
        for name in args.cells:
            try:
                cell = catalog.find(name)
            except KeyError as error:
                raise BenchError(error.args[0]) from None
            netlist = ROOT / args.netlist.format(cell=name)
            if not netlist.is_file():
                raise BenchError(f"no netlist at {netlist}; run signoff extract signoff/frontend.toml {name}")
            print(f"{name}: unit current {UNIT_CURRENT * 1e6:g} uA")
            print(f"{'corner':8} {'vin':>6} {'output':7} {'ratio':>5} {'held':>6} {'I (uA)':>9} {'error %':>8} "
                  f"{'rout (MOhm)':>11} {'gm ro ro':>9} {'vdsat sum':>9} {'margins (mV)':>12}")
            for corner in chosen:
                corner_name = corner["name"]
                summary = run(cell, corner, netlist, ROOT / args.out / name / corner_name, hold=hold,
                              cascode=args.vcasc)
                for row in summary["outputs"]:
                    print(f"{corner_name:8} {summary['vin']:6.3f} {row['output']:7} {row['ratio']:5d} "
                          f"{row['held_v']:6.3f} {row['current_ua']:9.3f} {row['error_pct']:8.3f} "
                          f"{row['rout_mohm']:11.4f} {row['hand_mohm']:9.4f} {row['vdsat_sum_v']:9.3f} "
                          f"{row['cascode_margin_mv']:6.0f}{row['mirror_margin_mv']:6.0f}")
    except (BenchError, OSError) as error:
        print(f"mirror_dc: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
