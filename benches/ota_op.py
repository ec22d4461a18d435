#!/usr/bin/env python3
"""Operating point of the ota_core schematic in the ota_ac testbench: tail current, DC gain and the saturation
margin (Vds less the model's Vdsat) of every device.

Run from the project root after make views:
    python3 benches/ota_op.py [--corners tt ss_cold ff_hot] [--swing VOLTS]
"""

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kadcell import ngspice  # noqa: E402
from kadcell.ngspice import SimulationError  # noqa: E402

SCRIPT = "python3 benches/ota_op.py"
BENCH = ROOT / "benches" / "ota_ac.sp"
NETLIST = ROOT / "netlists" / "ota_core.spice"
RECORD = ROOT / "design" / "ota.json"
RUNS = ROOT / "build" / "bench" / "ota_op"
CELL = "ota_core"
MIM = "sky130_fd_pr__cap_mim_m3_1"
MARGIN = 0.050
SHOWN = 4


def devices(netlist_text):
    """Instance name and model of every device of ota_core, in netlist order."""
    found, inside = [], False
    for number, line in enumerate(netlist_text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == CELL
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        # a booster's compensation capacitor has no saturation margin to judge
        if words[0][0] in "Xx" and len(words) >= 4 and words[3] == MIM:
            continue
        if words[0][0] not in "Xx" or len(words) < 6 or not words[5].startswith("sky130_fd_pr__"):
            raise SimulationError(f"{NETLIST.name} line {number}: unread line {line.strip()!r}")
        found.append((words[0][1:], words[5]))
    if not found:
        raise SimulationError(f"{NETLIST.name} holds no device of {CELL}")
    return found


def circuit(bench_text, swing):
    """The bench without its title line and its control block, with the swing parameter set."""
    body = bench_text.split("\n", 1)[1]
    if ".control" not in body:
        raise SimulationError(f"{BENCH.name} has no control block")
    body = body.split(".control", 1)[0]
    body, count = re.subn(r"(?m)^(\.param\b.*\bswing=)\S+", rf"\g<1>{swing:g}", body)
    if count != 1:
        raise SimulationError(f"{BENCH.name} sets swing on {count} lines, not one")
    return body


def probe(name, model, value):
    return f"@m.xdut.x{name}.m{model}[{value}]"


def deck(corner, swing, netlist_text, bench_text, library=None):
    library = library or ngspice.model_library()
    found = devices(netlist_text)
    lines = [
        f"* ota_ac operating point of {CELL} at {corner['name']}, swing {swing:g} V, written by {SCRIPT}",
        f".lib \"{library}\" {corner['process']}",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
        netlist_text,
        circuit(bench_text, swing),
        ".control",
        "set num_threads=1",
        "op",
        f"let tail_id = {probe('tail', 'sky130_fd_pr__nfet_01v8', 'id')}",
        "let vod = v(outp) - v(outn)",
        "print tail_id vod",
    ]
    for name, model in found:
        lines += [f"let vds_{name} = {probe(name, model, 'vds')}", f"let vdsat_{name} = {probe(name, model, 'vdsat')}",
                  f"print vds_{name} vdsat_{name}"]
    lines += [
        "ac lin 1 1 1",
        "let gain = -(v(outp) - v(outn))/(v(inp) - v(inn))",
        "let dc_gain_db = db(gain)",
        "print dc_gain_db",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def expected_names(found):
    return ["tail_id", "vod", "dc_gain_db"] + [f"{kind}_{name}" for name, _ in found for kind in ("vds", "vdsat")]


def margins(values, found):
    """Vds less Vdsat of every device in V, least first; PMOS figures are negative in the kit."""
    rows = [(abs(values[f"vds_{name}"]) - abs(values[f"vdsat_{name}"]), name) for name, _ in found]
    return sorted(rows)


def tail_current(record_path=RECORD):
    try:
        record = json.loads(Path(record_path).read_text())
        return float(record["main"]["tail"]["id"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SimulationError(f"no tail current in {record_path}: {error}") from None


def run_corner(corner, swing, folder, library=None):
    if not NETLIST.is_file():
        raise SimulationError(f"no netlist at {NETLIST}; run make views")
    netlist_text, bench_text = NETLIST.read_text(), ngspice.bench_text(BENCH)
    found = devices(netlist_text)
    # signoff runs its benches with HSPICE compatibility on, and without it the kit's models give this bench
    # 0.5 dB less gain at ss_cold
    output = ngspice.run(deck(corner, swing, netlist_text, bench_text, library), folder, "ota_op",
                         init=["set ngbehavior=hsa"])
    values = ngspice.figures(output, expected_names(found))
    return {"tail_a": abs(values["tail_id"]), "vod_v": values["vod"], "dc_gain_db": values["dc_gain_db"],
            "vds": {name: abs(values[f"vds_{name}"]) for name, _ in found}, "margins": margins(values, found)}


def report(name, swing, result, tail, out=sys.stdout):
    least = ", ".join(f"{device} {1000 * value:.0f}" for value, device in result["margins"][:SHOWN])
    print(f"{name:8} swing {swing:g} V  vod {1000 * result['vod_v']:7.1f} mV  tail {1e6 * result['tail_a']:7.1f} uA "
          f"({100 * (result['tail_a'] / tail - 1):+.1f} %)  dc gain {result['dc_gain_db']:.1f} dB  "
          f"least margins (mV): {least}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=SCRIPT)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--swing", type=float, default=0.0, help="differential output held by the loop (V)")
    parser.add_argument("--folder", default=str(RUNS), help="run folders go under this one")
    args = parser.parse_args(argv)
    try:
        corners = ngspice.pick(args.corners)
        tail = tail_current()
        results = {corner["name"]: run_corner(corner, args.swing, Path(args.folder) / corner["name"])
                   for corner in corners}
    except SimulationError as error:
        print(f"ota_op: {error}", file=sys.stderr)
        return 2
    for name, result in results.items():
        report(name, args.swing, result, tail)
    missed = [(name, value, device) for name, result in results.items() for value, device in result["margins"]
              if value < MARGIN]
    for name, value, device in missed:
        print(f"miss: {device} at {name}, {1000 * value:.1f} mV")
    print(f"{len(missed)} devices under {1000 * MARGIN:.0f} mV")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
