#!/usr/bin/env python3
"""Testbench of the cmfb cell alone: the share of a control-node error that one clock cycle removes."""

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kadcell import catalog, ngspice  # noqa: E402
from kadcell.cmfb import CC_UNITS, MIM  # noqa: E402
from kadcell.ngspice import SimulationError as BenchError  # noqa: E402
from kadcell.ota import RecordError, read_record  # noqa: E402

NMOS = "sky130_fd_pr__nfet_01v8"
INIT = ["set ngbehavior=hsa"]

PHASE = 22e-9
GAP = 1.5e-9
EDGE = 100e-12
PERIOD = 2 * (PHASE + GAP)
START = 1e-9

VOCM = 0.75
ERROR = 0.2
TOLERANCE = 0.10
# output common-mode error at the measured cycle, a project row of the architecture
OFFSET_LIMIT = 0.010
# cap_mim_m3_1 at nominal capacitor parameters: F/um2 and the growth of each side in um
MIM_AREA = 2e-15
MIM_GROWTH = 0.15


def number(value, where):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise BenchError(f"{where} is not a number: {value!r}") from None


def sink_gates(netlist, node="vcmfb"):
    """Every device of ota_core whose gate is the CMFB node, as (name, w, l, m)."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {netlist}: {error.strerror or error}") from None
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Xx" or len(fields) < 7:
            continue
        if fields[2] != node:
            continue
        if fields[5] != NMOS:
            raise BenchError(f"{fields[0]} has its gate on {node} but is a {fields[5]}")
        sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        if "w" not in sizes or "l" not in sizes:
            raise BenchError(f"{fields[0]}: no w or l in {line.strip()!r}")
        found.append((fields[0][1:], number(sizes["w"], f"{fields[0]} w"), number(sizes["l"], f"{fields[0]} l"),
                       int(number(sizes.get("m", 1), f"{fields[0]} m"))))
    if not found:
        raise BenchError(f"{netlist} has no device with its gate on {node}")
    return found


def gate_deck(w, l, current, drain, corner):
    """One finger of a sink at its current and drain level; its gate is servoed until the finger carries the
    current at that drain voltage."""
    return "\n".join([
        f"* sink gate capacitance at {corner['name']}",
        f".lib \"{ngspice.model_library()}\" {corner['process']}",
        f".temp {corner['temp']:g}",
        f"Vlevel level 0 {drain:g}",
        f"Isink 0 d {current:g}",
        f"Xsink d g 0 0 {NMOS} w={w:g} l={l:g}",
        "Bgate g 0 V = 0.9 + 0.9*tanh(100*(v(d) - v(level)))",
        ".control",
        "op",
        "let gate_v = v(g)",
        "let drain_v = v(d)",
        f"let cgg_f = @m.xsink.m{NMOS}[cgg]",
        "print gate_v drain_v cgg_f",
        ".endc",
        ".end",
        "",
    ])


def control_load(folder, corner, ota_netlist=ROOT / "netlists" / "ota_core.spice",
                 record=ROOT / "design" / "ota_start.json"):
    """Gate capacitance on vcmfb and the sink gate voltage, from the ota_core netlist and its sizing record."""
    try:
        found = read_record(record)
    except RecordError as error:
        raise BenchError(str(error)) from None
    sink = found["devices"]["main"]["sink"]
    drain = number(found["levels"]["sink_top"], "levels.sink_top")
    gates = sink_gates(ota_netlist)
    shapes = {(w, l) for _, w, l, _ in gates}
    if len(shapes) != 1:
        raise BenchError(f"the devices on vcmfb differ in size: {sorted(shapes)}")
    w, l = shapes.pop()
    fingers = sum(m for *_, m in gates)
    per_finger = sink.id / sink.fingers
    output = ngspice.run(gate_deck(w, l, per_finger, drain, corner), folder, "gate", init=INIT)
    values = ngspice.read(output, ["gate_v", "drain_v", "cgg_f"])
    if abs(values["drain_v"] - drain) > 0.01:
        raise BenchError(f"the sink finger sits at {values['drain_v']:.3f} V, not at {drain:.3f} V")
    if values["cgg_f"] <= 0:
        raise BenchError(f"cgg of the sink finger is {values['cgg_f']}")
    return {"devices": [name for name, *_ in gates], "fingers": fingers, "finger_w": w, "finger_l": l,
            "finger_current": per_finger, "vcm_bias": values["gate_v"], "load": fingers * values["cgg_f"]}


def cell_sizes(cell):
    """Ccm and Cc of one side by the kit's model at nominal capacitor parameters, and the unit count."""
    text = cell.schematic().text("cmfb_refresh")
    units = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and MIM in fields:
            match = re.fullmatch(r"X(cc|ccm)_p\d*", fields[0])
            if match:
                sizes = dict(field.split("=", 1) for field in fields if "=" in field)
                units.setdefault(match.group(1), []).append((float(sizes["w"]), float(sizes["l"])))
    if len(units.get("ccm", [])) != 1 or len(units.get("cc", [])) != CC_UNITS:
        raise BenchError(f"{cell.name}: expected one Ccm unit and {CC_UNITS} Cc units a side, found {units}")

    def value(w, l):
        return MIM_AREA * (w + MIM_GROWTH) * (l + MIM_GROWTH)

    ccm = value(*units["ccm"][0])
    cc = sum(value(w, l) for w, l in units["cc"])
    return {"ccm": ccm, "cc": cc}


def hand_fraction(ccm, cc, load):
    return 2 * ccm / (2 * cc + 2 * ccm + load)


def switch_deck(switch_name, switch_netlist, corner, level):
    """One switch cell with both terminals held at level for one clock period."""
    vdd = corner["vdd"]
    return "\n".join([
        f"* charge that {switch_name} draws from its terminals at {corner['name']}",
        f".lib \"{ngspice.model_library()}\" {corner['process']}",
        f".include \"{switch_netlist}\"",
        f".temp {corner['temp']:g}",
        ".options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear",
        f"Vdd vdd 0 {vdd:g}",
        f"Vin vin 0 {level:.6f}",
        f"Vout out 0 {level:.6f}",
        f"Vphi phi 0 pulse(0 {vdd:g} {START - EDGE / 2:g} {EDGE:g} {EDGE:g} {PHASE - EDGE:g} {PERIOD:g})",
        f"X1 vin out phi vdd 0 {switch_name}",
        f".tran 20p {START + PERIOD:g} 0 50p",
        ".control",
        "run",
        f"meas tran integral_in integ i(vin) from={START / 2:g} to={START / 2 + PERIOD:g}",
        f"meas tran integral_out integ i(vout) from={START / 2:g} to={START / 2 + PERIOD:g}",
        f"meas tran early_in integ i(vin) from={START / 2:g} to={START + PHASE / 2:g}",
        f"meas tran early_out integ i(vout) from={START / 2:g} to={START + PHASE / 2:g}",
        "let charge_in = integral_in",
        "let charge_out = integral_out",
        "let charge_on = early_in + early_out",
        "print charge_in charge_out charge_on",
        ".endc",
        ".end",
        "",
    ])


def samples():
    """Middle of the first phase 2 and of the next one; vcmfb holds meanwhile what phase 1 left on it."""
    return [START + PHASE / 2, START + PERIOD + PHASE / 2]


def refresh_deck(cell, corner, vcm_bias, load, switch_netlist, cell_netlist, error):
    vdd = corner["vdd"]
    phase1 = START + PHASE + GAP
    lines = [
        f"* cmfb refresh at {corner['name']}, {load * 1e15:.1f} fF on vcmfb, outputs {error * 1e3:+.0f} mV from vocm",
        f".lib \"{ngspice.model_library()}\" {corner['process']}",
        f".include \"{switch_netlist}\"",
        f".include \"{cell_netlist}\"",
        f".temp {corner['temp']:g}",
        ".options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear",
        f"Vdd vdd 0 {vdd:g}",
        f"Vvocm vocm 0 {VOCM:g}",
        f"Vbias vcm_bias 0 {vcm_bias:.6f}",
        f"Voutp outp 0 {VOCM + error:g}",
        f"Voutn outn 0 {VOCM + error:g}",
        f"Vphi2 phi2 0 pulse(0 {vdd:g} {START - EDGE / 2:g} {EDGE:g} {EDGE:g} {PHASE - EDGE:g} {PERIOD:g})",
        f"Vphi1 phi1 0 pulse(0 {vdd:g} {phase1 - EDGE / 2:g} {EDGE:g} {EDGE:g} {PHASE - EDGE:g} {PERIOD:g})",
        f"Xdut outp outn vocm vcm_bias vcmfb phi1 phi2 vdd 0 {cell.name}",
    ]
    if load > 0:
        lines.append(f"Cload vcmfb 0 {load:.6g}")
    lines += [
        f".ic v(vcmfb)={vcm_bias:.6f}",
        f".tran 20p {samples()[-1] + 1e-9:g} 0 50p",
        ".control",
        "run",
    ]
    lines += [f"meas tran vcmfb_{index} find v(vcmfb) at={time:.6g}" for index, time in enumerate(samples())]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def refresh(quiet, moved, error, node):
    """Share of an output common-mode error that one cycle carries onto vcmfb, from a run with the error and
    one without. Charge that the switches draw or inject is the same in both runs, so it cancels; the run
    without the error gives it on its own."""
    step_quiet = quiet["vcmfb_1"] - quiet["vcmfb_0"]
    step_moved = moved["vcmfb_1"] - moved["vcmfb_0"]
    target = error - (moved["vcmfb_0"] - quiet["vcmfb_0"])
    if abs(target) < 1e-6:
        raise BenchError("the two runs start vcmfb at error apart, so there is no error to remove")
    return {"fraction": (step_moved - step_quiet) / target, "drift": step_quiet, "lost": -step_quiet * node,
            "start": quiet["vcmfb_0"]}


def run(folder, corner_name="tt", cell_name="cmfb"):
    folder = Path(folder)
    corner = ngspice.pick([corner_name])[0]
    try:
        cell = catalog.find(cell_name)
        switch = catalog.find(cell.switch)
    except (KeyError, AttributeError) as error:
        raise BenchError(f"cannot find the cell or its switch: {error}") from None
    switch_netlist = (ROOT / "netlists" / f"{switch.name}.spice").resolve()
    if not switch_netlist.is_file():
        raise BenchError(f"no netlist at {switch_netlist}")
    folder.mkdir(parents=True, exist_ok=True)
    cell_netlist = folder / f"{cell.name}.spice"
    cell_netlist.write_text(cell.schematic().text("benches/cmfb_refresh.py"))

    sizes = cell_sizes(cell)
    control = control_load(folder / "gate", corner)
    output = ngspice.run(switch_deck(switch.name, switch_netlist, corner, control["vcm_bias"]), folder / "switch",
                         "deck", init=INIT)
    charge = ngspice.read(output, ["charge_in", "charge_out", "charge_on"])
    # a positive current flows into the source's positive terminal, so the cell draws minus the integral
    drawn = -(charge["charge_in"] + charge["charge_out"])
    drawn_on = -charge["charge_on"]

    names = [f"vcmfb_{index}" for index in range(len(samples()))]
    load = control["load"]
    runs = {}
    for label, error in (("quiet", 0.0), ("moved", ERROR)):
        deck = refresh_deck(cell, corner, control["vcm_bias"], load, switch_netlist, cell_netlist.resolve(), error)
        runs[label] = ngspice.read(ngspice.run(deck, folder / label, "deck", init=INIT), names)
    node = 2 * sizes["cc"] + 2 * sizes["ccm"] + load
    found = refresh(runs["quiet"], runs["moved"], ERROR, node)
    summary = {"corner": corner_name, "error_v": ERROR, **sizes, "control": control, "node": node,
               "switch_drawn": drawn, "switch_drawn_on": drawn_on,
               "switches_on_vcmfb": switches_on(cell, "vcmfb"),
               "hand": hand_fraction(sizes["ccm"], sizes["cc"], load), **found,
               "offset": found["lost"] / (2 * sizes["ccm"])}
    (folder / "figures.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def switches_on(cell, net):
    """Switch instances of the cell with a terminal on net."""
    count = 0
    for line in cell.schematic().text("cmfb_refresh").splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and fields[-1] == cell.switch and net in fields[1:3]:
            count += 1
    return count


def misses(summary, tolerance=TOLERANCE, limit=OFFSET_LIMIT):
    found = []
    if abs(summary["fraction"] / summary["hand"] - 1) > tolerance:
        found.append(f"{100 * summary['fraction']:.2f} % removed a cycle against {100 * summary['hand']:.2f} % by "
                     f"hand, more than {100 * tolerance:g} % apart")
    if abs(summary["offset"]) > limit:
        found.append(f"the charge lost from vcmfb each cycle needs the outputs {1e3 * summary['offset']:+.0f} mV "
                     f"from vocm to replace it, over the {1e3 * limit:g} mV of the output common-mode row")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/cmfb_refresh.py")
    parser.add_argument("--out", default="build/runs/cmfb", help="run folder")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        summary = run(ROOT / args.out, args.corner)
    except (BenchError, OSError, ValueError) as error:
        print(f"cmfb_refresh: {error}", file=sys.stderr)
        return 2
    control = summary["control"]
    print(f"Ccm = {summary['ccm'] * 1e15:.2f} fF, Cc = {summary['cc'] * 1e15:.2f} fF a side")
    print(f"sink gates on vcmfb: {control['fingers']} fingers of {control['finger_w']:g}/{control['finger_l']:g} um "
          f"at {control['finger_current'] * 1e6:.3g} uA, cgg total = {control['load'] * 1e15:.1f} fF, "
          f"vcm_bias = {control['vcm_bias']:.4f} V")
    print(f"{summary['switch_drawn'] * 1e15:.2f} fC drawn by one {catalog.find('cmfb').switch} a cycle with both "
          f"terminals at vcm_bias, {summary['switch_drawn_on'] * 1e15:.2f} fC of it while on")
    print(f"removed a cycle = {100 * summary['fraction']:.3f} %, hand {100 * summary['hand']:.3f} %")
    print(f"with no error vcmfb moves {1e3 * summary['drift']:+.2f} mV a cycle, {summary['lost'] * 1e15:.1f} fC "
          f"lost from {summary['node'] * 1e15:.0f} fF ({summary['switches_on_vcmfb']} switches on vcmfb)")
    print(f"output offset that replaces it = {1e3 * summary['offset']:+.0f} mV")
    found = misses(summary)
    for line in found:
        print(f"cmfb_refresh: {line}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
