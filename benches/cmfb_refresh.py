#!/usr/bin/env python3
"""Testbench of the cmfb cell alone: the share of an output common-mode error that one clock cycle removes,
and the charge that its switches take from vcmfb and from the outputs."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kadcell import catalog, ngspice, sizing  # noqa: E402
from kadcell.cmfb import CC_UNITS, GATE_L, MIM, NMOS, PMOS, Cmfb, CmfbError  # noqa: E402
from kadcell.ngspice import SimulationError as BenchError  # noqa: E402
from kadcell.ota import RecordError, read_record  # noqa: E402

INIT = ["set ngbehavior=hsa"]
CORNERS = ["tt", "ss_cold", "ff_hot"]

PHASE = 22e-9
GAP = 1.5e-9
EDGE = 100e-12
PERIOD = 2 * (PHASE + GAP)
START = 1e-9
PHASE1 = START + PHASE + GAP

# the copies and decks beside the quiet copy; each is needed by one figure only
PARTS = ("moved", "held", "switch", "edge")

VOCM = 0.75
ERROR = 0.2
TOLERANCE = 0.10
# ends of the control-node range over which the transmission gates are sized
LEVELS = (0.65, 0.8)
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


def sink_bias(ota_netlist=ROOT / "netlists" / "ota_core.spice", record=ROOT / "design" / "ota.json"):
    """Finger size, finger count and operating point of the sinks on vcmfb, from ota_core and its record."""
    try:
        found = read_record(record)
    except RecordError as error:
        raise BenchError(str(error)) from None
    sink = found["devices"]["main"]["sink"]
    gates = sink_gates(ota_netlist)
    shapes = {(w, l, m) for _, w, l, m in gates}
    if len(shapes) != 1:
        raise BenchError(f"the devices on vcmfb differ in size: {sorted(shapes)}")
    w, l, m = shapes.pop()
    return {"devices": [name for name, *_ in gates], "fingers": m * len(gates), "side_fingers": m,
            "finger_w": w, "finger_l": l, "finger_current": sink.id / sink.fingers,
            "drain": number(found["levels"]["sink_top"], "levels.sink_top")}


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


def samples():
    """Middle of the first phase 2 and of the next one; vcmfb holds meanwhile what phase 1 left on it."""
    return [START + PHASE / 2, START + PERIOD + PHASE / 2]


def pulse(vdd, start, low=0.0, high=None):
    high = vdd if high is None else high
    return f"pulse({low:g} {high:g} {start - EDGE / 2:g} {EDGE:g} {EDGE:g} {PHASE - EDGE:g} {PERIOD:g})"


def op_deck(cell, corner, sink):
    """The sink finger's gate servoed to its current at the record's drain level gives vcm_bias; the gates on
    vcmfb, held on, give their resistance at vcm_bias and at the ends of LEVELS."""
    vdd = corner["vdd"]
    sizes = cell.sizes()
    lines = [
        f"* cmfb operating point at {corner['name']}",
        header(corner),
        f".temp {corner['temp']:g}",
        f"Vdd vdd 0 {vdd:g}",
        f"Vlevel level 0 {sink['drain']:g}",
        f"Isink 0 d {sink['finger_current']:g}",
        f"Xsink d vcm_bias 0 0 {NMOS} w={sink['finger_w']:g} l={sink['finger_l']:g}",
        "Bgate vcm_bias 0 V = 0.9 + 0.9*tanh(100*(v(d) - v(level)))",
    ]
    for index, level in enumerate((LEVELS[0], None, LEVELS[1])):
        base = "vcm_bias" if level is None else f"base_{index}"
        if level is not None:
            lines.append(f"Vbase_{index} base_{index} 0 {level:g}")
        lines += [
            f"Vstep_{index} step_{index} {base} 1m",
            f"Xon_n{index} step_{index} vdd {base} 0 {NMOS} w={sizes['gate_n']:g} l={GATE_L:g}",
            f"Xon_p{index} step_{index} 0 {base} vdd {PMOS} w={sizes['gate_p']:g} l={GATE_L:g}",
        ]
    lines += [
        ".control",
        "op",
        "let bias_v = v(vcm_bias)",
        "let drain_v = v(d)",
        f"let cgg_f = @m.xsink.m{NMOS}[cgg]",
        f"let gm_f = @m.xsink.m{NMOS}[gm]",
        "let ron_low = -1m / i(vstep_0)",
        "let ron_bias = -1m / i(vstep_1)",
        "let ron_high = -1m / i(vstep_2)",
        "print bias_v drain_v cgg_f gm_f ron_low ron_bias ron_high",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def header(corner):
    """The corner's models as signoff writes them, resistors and capacitors at the corner's own values."""
    return ngspice.model_header(corner["process"], **ngspice.corner_parts(corner["name"]))


def tran_deck(cell, corner, vcm_bias, load, switch_netlist, cell_netlist, parts=PARTS):
    """Copies of the cell share the clocks: vcmfb floating on the sink load with the outputs at vocm
    (quiet) and at vocm + ERROR (moved), and vcmfb held at vcm_bias (held). One switch cell alone at vocm
    stands beside them (switch)."""
    vdd = corner["vdd"]
    sizes = cell.sizes()
    first, second = samples()
    middle = PHASE1 + PHASE / 2
    lines = [
        f"* cmfb refresh at {corner['name']}, {load * 1e15:.1f} fF on vcmfb",
        header(corner),
        f".include \"{switch_netlist}\"",
        f".include \"{cell_netlist}\"",
        f".temp {corner['temp']:g}",
        ".options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear",
        f"Vdd vdd 0 {vdd:g}",
        f"Vvocm vocm 0 {VOCM:g}",
        f"Vbias vcm_bias 0 {vcm_bias:.6f}",
        f"Vphi2 phi2 0 {pulse(vdd, START)}",
        f"Vphi1 phi1 0 {pulse(vdd, PHASE1)}",
    ]
    floating = [("quiet", 0.0)] + ([("moved", ERROR)] if "moved" in parts else [])
    for label, error in floating:
        lines += [
            f"Voutp_{label} outp_{label} 0 {VOCM + error:g}",
            f"Voutn_{label} outn_{label} 0 {VOCM + error:g}",
            f"X{label} outp_{label} outn_{label} vocm vcm_bias vcmfb_{label} phi1 phi2 vdd 0 {cell.name}",
            f"Cload_{label} vcmfb_{label} 0 {load:.6g}",
        ]
    if "held" in parts:
        lines += [
            f"Voutp_held outp_held 0 {VOCM:g}",
            f"Voutn_held outn_held 0 {VOCM:g}",
            "Vheld vcmfb_held vcm_bias 0",
            f"Xheld outp_held outn_held vocm vcm_bias vcmfb_held phi1 phi2 vdd 0 {cell.name}",
        ]
    if "switch" in parts:
        lines += [
            f"Vswitch_in switch_in 0 {VOCM:g}",
            f"Vswitch_out switch_out 0 {VOCM:g}",
            f"Xswitch switch_in switch_out phi1 vdd 0 {cell.switch}",
        ]
    lines += [
        ".ic " + " ".join(f"v(vcmfb_{label})={vcm_bias:.6f}" for label, _ in floating),
        f".tran 20p {second + 1e-9:g} 0 200p",
        ".control",
        "run",
    ]
    # a meas line prints its window after the value, so every figure is printed again alone
    names = []
    for label, _ in floating:
        for index, time in enumerate((first, second)):
            lines.append(f"meas tran {label}_{index} find v(vcmfb_{label}) at={time:.6g}")
            names.append((f"v{label[0]}{index}", f"{label}_{index}"))
    window = f"from={first:.6g} to={second:.6g}"
    for name, source, part in (("held", "vheld", "held"), ("outp", "voutp_quiet", "quiet"),
                               ("switch", "vswitch_in", "switch")):
        if part == "quiet" or part in parts:
            lines.append(f"meas tran {name}_integral integ i({source}) {window}")
            names.append((f"{name}_q", f"{name}_integral"))
    lines += [f"let {name} = {measured}" for name, measured in names]
    lines += [
        "print " + " ".join(name for name, _ in names),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def edge_deck(cell, corner, vcm_bias):
    """The devices of one gate on vcmfb alone, their terminals at vcm_bias, driven by ideal phi1 and its
    complement, at ngspice's default tolerances."""
    vdd = corner["vdd"]
    sizes = cell.sizes()
    first, second = samples()
    middle = PHASE1 + PHASE / 2
    lines = [
        f"* charge that the gate devices put on their terminals at {corner['name']}",
        header(corner),
        f".temp {corner['temp']:g}",
        f"Vdd vdd 0 {vdd:g}",
        f"Vphi1 phi1 0 {pulse(vdd, PHASE1)}",
        f"Vphi1_bar phi1_bar 0 {pulse(vdd, PHASE1, vdd, 0.0)}",
    ]
    for kind, model, gate, body in (("n", NMOS, "phi1", "0"), ("p", PMOS, "phi1_bar", "vdd")):
        lines += [
            f"V{kind}_drain {kind}_drain 0 {vcm_bias:.6f}",
            f"V{kind}_source {kind}_source 0 {vcm_bias:.6f}",
            f"X{kind} {kind}_drain {gate} {kind}_source {body} {model} w={sizes['gate_' + kind]:g} l={GATE_L:g}",
        ]
    lines += [f".tran 5p {second:g}", ".control", "run"]
    for kind in ("n", "p"):
        for terminal in ("drain", "source"):
            lines += [f"meas tran {kind}_{terminal}_on integ i(v{kind}_{terminal}) from={first:.6g} to={middle:.6g}",
                      f"meas tran {kind}_{terminal}_off integ i(v{kind}_{terminal}) from={middle:.6g} "
                      f"to={second:.6g}"]
        lines += [f"let {kind}_on = {kind}_drain_on + {kind}_source_on",
                  f"let {kind}_off = {kind}_drain_off + {kind}_source_off"]
    lines += ["print n_on n_off p_on p_off", ".endc", ".end", ""]
    return "\n".join(lines)


OP_FIGURES = ["bias_v", "drain_v", "cgg_f", "gm_f", "ron_low", "ron_bias", "ron_high"]
EDGE_FIGURES = ["n_on", "n_off", "p_on", "p_off"]


def refresh(quiet, moved, error, node):
    """Share of an output common-mode error that one cycle carries onto vcmfb, from a copy with the error and
    one without. Charge that the switches draw or inject is the same in both, so it cancels; the copy
    without the error gives it on its own."""
    step_quiet = quiet["vcmfb_1"] - quiet["vcmfb_0"]
    step_moved = moved["vcmfb_1"] - moved["vcmfb_0"]
    target = error - (moved["vcmfb_0"] - quiet["vcmfb_0"])
    if abs(target) < 1e-6:
        raise BenchError("the two copies start vcmfb at error apart, so there is no error to remove")
    return {"fraction": (step_moved - step_quiet) / target, "drift": step_quiet, "lost": -step_quiet * node,
            "start": quiet["vcmfb_0"]}


def summarize(values, sizes, sink, cell):
    """Figures of one corner from the printed values; a charge drawn is minus the integral of the current
    into the source's positive terminal. A figure whose part was not run is None."""
    if abs(values["drain_v"] - sink["drain"]) > 0.01:
        raise BenchError(f"the sink finger sits at {values['drain_v']:.3f} V, not at {sink['drain']:.3f} V")
    for name in ("cgg_f", "gm_f", "ron_low", "ron_bias", "ron_high"):
        if values[name] <= 0:
            raise BenchError(f"{name} is {values[name]:g}")
    load = sink["fingers"] * values["cgg_f"]
    node = 2 * sizes["cc"] + 2 * sizes["ccm"] + load
    step = values["vq1"] - values["vq0"]
    lost = -step * node
    gm_side = values["gm_f"] * sink["side_fingers"]
    drawn_out = -values["outp_q"]
    taus = {key: values[f"ron_{key}"] * sizes["ccm"] for key in ("low", "bias", "high")}
    summary = {
        **sizes, "sink": sink, "vcm_bias": values["bias_v"], "load": load, "node": node, "gm_side": gm_side,
        "hand": hand_fraction(sizes["ccm"], sizes["cc"], load), "fraction": None, "drift": step, "lost": lost,
        "offset": lost / (2 * sizes["ccm"]), "held": None, "held_offset": None, "drawn_out": drawn_out,
        "switch_drawn": None, "output_offset": -drawn_out / (PERIOD * gm_side),
        "ron": {key: values[f"ron_{key}"] for key in ("low", "bias", "high")}, "tau": taus,
        "transfer": {key: 1 - math.exp(-(PHASE - EDGE) / tau) for key, tau in taus.items()}, "edge": None,
    }
    if "vm0" in values:
        quiet = {"vcmfb_0": values["vq0"], "vcmfb_1": values["vq1"]}
        moved = {"vcmfb_0": values["vm0"], "vcmfb_1": values["vm1"]}
        summary["fraction"] = refresh(quiet, moved, ERROR, node)["fraction"]
    if "held_q" in values:
        summary["held"] = -values["held_q"]
        summary["held_offset"] = summary["held"] / (2 * sizes["ccm"])
    if "switch_q" in values:
        summary["switch_drawn"] = -values["switch_q"]
    if "n_off" in values:
        gate = cell.sizes()
        summary["edge"] = {key: values[key] for key in ("n_on", "n_off", "p_on", "p_off")}
        summary["edge"].update(n_per_um=values["n_off"] / gate["gate_n"], p_per_um=values["p_off"] / gate["gate_p"])
    return summary


def corner_sizes(sizes, corner_name):
    """Ccm and Cc at the corner's capacitor parameters, which the decks simulate."""
    cap = ngspice.corner_parts(corner_name)["cap"]
    try:
        scale = sizing.mim_scale("nom" if cap == "typ" else cap)
    except sizing.SizingError as error:
        raise BenchError(str(error)) from None
    return {key: value * scale for key, value in sizes.items()}


def run(folder, corner_name="tt", cell=None, parts=PARTS):
    folder = Path(folder)
    corner = ngspice.pick([corner_name])[0]
    unknown = set(parts) - set(PARTS)
    if unknown:
        raise BenchError(f"no part named {sorted(unknown)[0]} (parts: {', '.join(PARTS)})")
    try:
        cell = catalog.find("cmfb") if cell is None else cell
        switch = catalog.find(cell.switch)
        sizes = corner_sizes(cell_sizes(cell), corner["name"])
        cell_text = cell.schematic().text("benches/cmfb_refresh.py")
    except (KeyError, AttributeError, CmfbError) as error:
        raise BenchError(f"cannot build the cell or find its switch: {error}") from None
    switch_netlist = (ROOT / "netlists" / f"{switch.name}.spice").resolve()
    if not switch_netlist.is_file():
        raise BenchError(f"no netlist at {switch_netlist}")
    folder.mkdir(parents=True, exist_ok=True)
    cell_netlist = folder / f"{cell.name}.spice"
    cell_netlist.write_text(cell_text)

    sink = sink_bias()
    values = ngspice.read(ngspice.run(op_deck(cell, corner, sink), folder / "op", "deck", init=INIT), OP_FIGURES)
    if values["cgg_f"] <= 0:
        raise BenchError(f"cgg of the sink finger is {values['cgg_f']:g}")
    load = sink["fingers"] * values["cgg_f"]
    text = tran_deck(cell, corner, values["bias_v"], load, switch_netlist, cell_netlist.resolve(), parts)
    names = ["vq0", "vq1", "outp_q"] + (["vm0", "vm1"] if "moved" in parts else []) + \
        (["held_q"] if "held" in parts else []) + (["switch_q"] if "switch" in parts else [])
    values.update(ngspice.read(ngspice.run(text, folder / "tran", "deck", init=INIT), names))
    if "edge" in parts:
        text = edge_deck(cell, corner, values["bias_v"])
        values.update(ngspice.read(ngspice.run(text, folder / "edge", "deck", init=INIT), EDGE_FIGURES))
    summary = {"corner": corner_name, "cell": cell.name, "error_v": ERROR, "parts": list(parts),
               **summarize(values, sizes, sink, cell)}
    (folder / "figures.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def misses(summary, tolerance=TOLERANCE, limit=OFFSET_LIMIT):
    missing = [key for key in ("fraction", "hand", "offset", "output_offset") if summary.get(key) is None]
    if missing:
        raise BenchError(f"no {missing[0]} in the figures, so the checks cannot be made")
    found = []
    if abs(summary["fraction"] / summary["hand"] - 1) > tolerance:
        found.append(f"{100 * summary['fraction']:.2f} % removed a cycle against {100 * summary['hand']:.2f} % by "
                     f"hand, more than {100 * tolerance:g} % apart")
    if abs(summary["offset"]) > limit:
        found.append(f"the charge lost from vcmfb each cycle needs the outputs {1e3 * summary['offset']:+.1f} mV "
                     f"from vocm to replace it, over the {1e3 * limit:g} mV of the output common-mode row")
    total = abs(summary["offset"]) + abs(summary["output_offset"])
    if total > limit:
        found.append(f"the control-node term and the output-switch term together move the output common mode "
                     f"{1e3 * total:.1f} mV, over the {1e3 * limit:g} mV of the output common-mode row")
    return found


def report(summary, switch):
    corner = f"[{summary['corner']}]"
    sink = summary["sink"]
    print(f"{corner} Ccm = {summary['ccm'] * 1e15:.2f} fF, Cc = {summary['cc'] * 1e15:.2f} fF a side at the corner's "
          f"capacitor parameters")
    print(f"{corner} sink gates on vcmfb: {sink['fingers']} fingers of {sink['finger_w']:g}/{sink['finger_l']:g} um "
          f"at {sink['finger_current'] * 1e6:.3g} uA, cgg total = {summary['load'] * 1e15:.1f} fF, gm a side = "
          f"{summary['gm_side'] * 1e3:.3f} mS, vcm_bias = {summary['vcm_bias']:.4f} V")
    ron, tau, transfer = summary["ron"], summary["tau"], summary["transfer"]
    for key, level in (("low", f"{LEVELS[0]:g} V"), ("bias", "vcm_bias"), ("high", f"{LEVELS[1]:g} V")):
        print(f"{corner} gate on vcmfb at {level}: {ron[key] / 1e3:.2f} kOhm, tau with Ccm {tau[key] * 1e9:.3f} ns, "
              f"{100 * transfer[key]:.2f} % of the Ccm charge moved in a phase")
    edge = summary["edge"]
    print(f"{corner} gate devices turning off at vcm_bias: NMOS {edge['n_off'] * 1e15:+.3f} fC, PMOS "
          f"{edge['p_off'] * 1e15:+.3f} fC, sum {(edge['n_off'] + edge['p_off']) * 1e15:+.3f} fC; turning on "
          f"{(edge['n_on'] + edge['p_on']) * 1e15:+.3f} fC")
    print(f"{corner} removed a cycle = {100 * summary['fraction']:.3f} %, hand {100 * summary['hand']:.3f} %")
    print(f"{corner} with the outputs at vocm vcmfb moves {1e3 * summary['drift']:+.4f} mV a cycle, "
          f"{summary['lost'] * 1e15:+.3f} fC lost from {summary['node'] * 1e15:.0f} fF; held at vcm_bias "
          f"{summary['held'] * 1e15:+.3f} fC is drawn from it")
    print(f"{corner} output offset that replaces it = {1e3 * summary['offset']:+.2f} mV, "
          f"{1e3 * summary['held_offset']:+.2f} mV by the held node")
    print(f"{corner} drawn from outp a cycle = {summary['drawn_out'] * 1e15:+.2f} fC (one {switch} alone at vocm "
          f"{summary['switch_drawn'] * 1e15:+.2f} fC), {summary['drawn_out'] / PERIOD * 1e6:+.3f} uA, output "
          f"offset through the OTA's loop {1e3 * summary['output_offset']:+.2f} mV")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/cmfb_refresh.py")
    parser.add_argument("--out", default="build/runs/cmfb", help="run folder, one subfolder a corner")
    parser.add_argument("--corner", action="append", help=f"corner, repeated (default {' '.join(CORNERS)})")
    parser.add_argument("--gate-n", type=float, help="NMOS width of the gates on vcmfb in um, instead of the cell's")
    parser.add_argument("--gate-p", type=float, help="PMOS width of the gates on vcmfb in um, instead of the cell's")
    args = parser.parse_args(argv)
    failed = False
    try:
        cell = catalog.find("cmfb")
        if args.gate_n is not None or args.gate_p is not None:
            cell = Cmfb(cell.name, unit=cell.unit, switch=cell.switch,
                        gate_n=cell.gate_n if args.gate_n is None else args.gate_n,
                        gate_p=cell.gate_p if args.gate_p is None else args.gate_p,
                        inverter_n=cell.inverter_n, inverter_p=cell.inverter_p)
    except CmfbError as error:
        print(f"cmfb_refresh: {error}", file=sys.stderr)
        return 2
    for corner in args.corner or CORNERS:
        try:
            summary = run(ROOT / args.out / corner, corner, cell)
            report(summary, cell.switch)
            found = misses(summary)
        except (BenchError, OSError, ValueError) as error:
            print(f"cmfb_refresh: {corner}: {error}", file=sys.stderr)
            return 2
        for line in found:
            print(f"cmfb_refresh: {corner}: {line}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
