"""Testbenches of the bootstrapped switch: on-resistance against level, and tracking of a sine."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from kadcell import ngspice
from kadcell.ngspice import SimulationError

ROOT = ngspice.ROOT
LEVELS = [round(0.2 + 0.1 * step, 1) for step in range(15)]
PROBE_CURRENT = {"bs": 10e-6, "tg": 0.02e-6}
PROBE_START = 22
LOAD = 0.6e-12
LSB = 2.0 / 4096
SINE = {"level": 0.9, "amplitude": 0.5, "frequency": 10e6}
# the first on-phase follows a whole off-phase, so the boost capacitor starts charged as in operation
CLOCK = {"delay": 28.0, "high": 21.9, "period": 50.0, "hold": 5.0}
TG_LENGTH = 0.15
MOS = re.compile(r"sky130_fd_pr__([np])fet_01v8")

# port names the cells may use for each role
ROLES = {
    "input": ("vin", "in", "a", "source"),
    "output": ("out", "vout", "b", "drain"),
    "clock": ("phi", "clk", "clock", "on"),
    "vdd": ("vdd",),
    "vss": ("vss", "gnd"),
}


def roles(ports):
    found = {}
    for role, names in ROLES.items():
        match = [port for port in ports if port.lower() in names]
        if len(match) != 1:
            raise SimulationError(f"cannot tell the {role} port among {' '.join(ports)}")
        found[role] = match[0]
    return found


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            values[key.lower()] = value
    return values


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(rf"({ngspice.NUMBER})([fpnumk]?)", text.strip().lower())
    if not match:
        raise SimulationError(f"cannot read the size {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def devices(netlist, cell):
    """MOS devices of the cell: (name, kind, nodes, w, l, m), sizes in um."""
    found, inside = [], False
    lines = Path(netlist).read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or words[0][0] not in "Xx":
            continue
        plain = [word for word in words if "=" not in word]
        model = MOS.fullmatch(plain[-1]) if len(plain) >= 6 else None
        if not model:
            continue
        values = parameters(words)
        try:
            width, length = number(values["w"]), number(values["l"])
        except KeyError:
            raise SimulationError(f"{words[0]} gives no w or l") from None
        multiple = number(values.get("m", values.get("mult", "1")))
        found.append((words[0], model.group(1), plain[1:5], width, length, multiple))
    if not found:
        raise SimulationError(f"{netlist} holds no MOS device in {cell}")
    return found


def gate_area(found):
    return sum(width * length * multiple for _, _, _, width, length, multiple in found)


def main_switch(found, ports):
    """The NMOS fingers that join the input and output ports on one gate net, widest group first."""
    ends = {ports["input"], ports["output"]}
    groups = {}
    for name, kind, nodes, width, length, multiple in found:
        if kind == "n" and {nodes[0], nodes[2]} == ends:
            key = (nodes[1], width, length)
            groups.setdefault(key, []).append((name, multiple))
    if not groups:
        raise SimulationError("no NMOS joins the input and output ports")
    (gate, width, length), members = max(groups.items(), key=lambda item: item[0][1] * sum(m for _, m in item[1]))
    return {"name": members[0][0], "gate": gate, "w": width, "l": length, "m": sum(m for _, m in members)}


def ron_deck(cell, netlist, ports, corner, levels, tg_width, gate):
    vdd = corner["vdd"]
    lines = [
        f"* switch_ron {cell} at {corner['name']}",
        f".lib \"{ngspice.model_library()}\" {corner['process']}",
        f".include \"{netlist}\"",
        f".temp {corner['temp']:g}",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        f"vdd vdd 0 {vdd:g}",
        f"vphi phi 0 pulse(0 {vdd:g} {PROBE_START}n 0.1n 0.1n 40n 100n)",
        f"vphib phib 0 pulse({vdd:g} 0 {PROBE_START}n 0.1n 0.1n 40n 100n)",
        "vin in 0 dc 0.9",
    ]

    # each switch twice, with the probe current in and out, so the difference holds no offset; the
    # current flows only while the switches are on, which keeps the open outputs near the input
    for copy, sign in (("1", 1), ("2", -1)):
        nets = {"input": "in", "output": f"out{copy}", "clock": "phi", "vdd": "vdd", "vss": "0"}
        order = [nets[role_of(ports, port)] for port in ports["order"]]
        lines += [
            f"xdut{copy} {' '.join(order)} {cell}",
            f"iout{copy} 0 out{copy} pulse(0 {sign * PROBE_CURRENT['bs']:g} {PROBE_START}n 0.1n 0.1n 40n 100n)",
            f"cout{copy} out{copy} 0 {LOAD:g}",
            f"xtn{copy} in phi tg{copy} 0 sky130_fd_pr__nfet_01v8 w={tg_width:.3f} l={TG_LENGTH}",
            f"xtp{copy} tg{copy} phib in vdd sky130_fd_pr__pfet_01v8 w={2 * tg_width:.3f} l={TG_LENGTH}",
            f"itg{copy} 0 tg{copy} pulse(0 {sign * PROBE_CURRENT['tg']:g} {PROBE_START}n 0.1n 0.1n 40n 100n)",
            f"ctg{copy} tg{copy} 0 {LOAD:g}",
        ]
    lines += [
        ".control",
        "set num_threads=1",
        f"foreach level {' '.join(f'{level:.1f}' for level in levels)}",
        "  alter vin dc = $level",
        "  tran 0.05n 60n",
        "  let dbs = v(out1) - v(out2)",
        "  let dtg = v(tg1) - v(tg2)",
        "  meas tran rbs find dbs at=60n",
        "  meas tran rtg find dtg at=60n",
        f"  meas tran vg find v(xdut1.{gate}) at=60n",
        "  echo \"drop_bs_$level = $&rbs\"",
        "  echo \"drop_tg_$level = $&rtg\"",
        "  echo \"gate_$level = $&vg\"",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def role_of(ports, port):
    for role in ROLES:
        if ports[role] == port:
            return role
    raise SimulationError(f"port {port} has no role in the bench")


def wiring(netlist, cell):
    order = ngspice.subckt_ports(netlist, cell)
    ports = roles(order)
    extra = [port for port in order if port not in ports.values()]
    if extra:
        raise SimulationError(f"{cell} has ports the bench does not drive: {' '.join(extra)}")
    ports["order"] = order
    return ports


def on_resistance(cell, netlist, corner, folder, levels=LEVELS):
    netlist = Path(netlist).resolve()
    ports = wiring(netlist, cell)
    found = devices(netlist, cell)
    area = gate_area(found)
    tg_width = round(area / (3 * TG_LENGTH) / 0.005) * 0.005
    switch = main_switch(found, ports)
    gate = switch["gate"]
    output = ngspice.run(ron_deck(cell, netlist, ports, corner, levels, tg_width, gate), folder, "switch_ron")
    names = [f"{kind}_{level:.1f}" for level in levels for kind in ("drop_bs", "drop_tg", "gate")]
    values = ngspice.figures(output, names)
    rows = []
    for level in levels:
        row = {"level": level, "gate": values[f"gate_{level:.1f}"]}
        for kind in ("bs", "tg"):
            row[kind] = values[f"drop_{kind}_{level:.1f}"] / (2 * PROBE_CURRENT[kind])
            if row[kind] <= 0:
                raise SimulationError(f"{kind} at {level} V gives a resistance of {row[kind]:.4g} Ohm")
        rows.append(row)
    summary = {"cell": cell, "corner": corner["name"], "gate_area_um2": area, "tg_width_um": tg_width,
               "switch": switch, "rows": rows}
    (Path(folder) / "figures.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def tracking_deck(cell, netlist, ports, corner, phases, samples):
    vdd = corner["vdd"]
    nets = {"input": "in", "output": "out", "clock": "phi", "vdd": "vdd", "vss": "0"}
    order = [nets[role_of(ports, port)] for port in ports["order"]]
    lines = [
        f"* switch_track {cell} at {corner['name']}",
        f".lib \"{ngspice.model_library()}\" {corner['process']}",
        f".include \"{netlist}\"",
        f".temp {corner['temp']:g}",
        ".options reltol=1e-5 abstol=1e-15 vntol=1e-8",
        f"vdd vdd 0 {vdd:g}",
        f"vphi phi 0 pulse(0 {vdd:g} {CLOCK['delay']}n 0.1n 0.1n {CLOCK['high']}n {CLOCK['period']}n)",
        f"vin in 0 sin({SINE['level']} {SINE['amplitude']} {SINE['frequency']:g} 0 0 0)",
        f"xdut {' '.join(order)} {cell}",
        f"cout out 0 {LOAD:g}",
        ".control",
        "set num_threads=1",
        f"foreach phase {' '.join(f'{phase:g}' for phase in phases)}",
        f"  alter @vin[sin] = [ {SINE['level']} {SINE['amplitude']} {SINE['frequency']:g} 0 0 $phase ]",
        f"  tran 0.02n {CLOCK['delay'] + samples * CLOCK['period']}n",
    ]
    for sample in range(samples):
        instant = sampling_instant(sample)
        lines += [
            f"  meas tran held{sample} find v(out) at={instant + CLOCK['hold']:.3f}n",
            f"  meas tran true{sample} find v(in) at={instant:.3f}n",
            f"  echo \"held_{sample}_$phase = $&held{sample}\"",
            f"  echo \"true_{sample}_$phase = $&true{sample}\"",
        ]
    lines += ["end", ".endc", ".end", ""]
    return "\n".join(lines)


def sampling_instant(sample):
    """Middle of the falling clock edge of a sample, in ns."""
    return CLOCK["delay"] + 0.1 + CLOCK["high"] + 0.05 + sample * CLOCK["period"]


def sine(instant_ns, phase):
    angle = 2 * math.pi * SINE["frequency"] * instant_ns * 1e-9 + math.radians(phase)
    return SINE["level"] + SINE["amplitude"] * math.sin(angle)


def aperture(errors):
    """Split the held errors into a fixed delay after the clock edge, a pedestal and what is left."""
    best = None
    for step in range(-2000, 3001):
        delay = step * 1e-3
        misses = [entry["input"] + entry["error"] - sine(sampling_instant(entry["sample"]) + delay, entry["phase"])
                  for entry in errors]
        pedestal = sum(misses) / len(misses)
        residual = max(abs(miss - pedestal) for miss in misses)
        if best is None or residual < best[2]:
            best = (delay, pedestal, residual)
    return {"delay_ns": best[0], "pedestal": best[1], "residual": best[2]}


def tracking(cell, netlist, corner, folder, phases=(0, 45, 90, 135), samples=4):
    netlist = Path(netlist).resolve()
    ports = wiring(netlist, cell)
    output = ngspice.run(tracking_deck(cell, netlist, ports, corner, phases, samples), folder, "switch_track")
    names = [f"{kind}_{sample}_{phase:g}" for phase in phases for sample in range(samples) for kind in ("held", "true")]
    values = ngspice.figures(output, names)
    errors = []
    for phase in phases:
        for sample in range(samples):
            held, true = values[f"held_{sample}_{phase:g}"], values[f"true_{sample}_{phase:g}"]
            errors.append({"phase": phase, "sample": sample, "input": true, "error": held - true})
    worst = max(errors, key=lambda entry: abs(entry["error"]))
    summary = {"cell": cell, "corner": corner["name"], "samples": errors, "worst": worst,
               **aperture(errors)}
    (Path(folder) / "tracking.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


# nfet_01v8 model card of the kit, bins of L = 0.15 um: toxe and u0
OXIDE_THICKNESS = 4.148e-9
MOBILITY = 0.030197
OXIDE_PERMITTIVITY = 3.9 * 8.854e-12


def lone_switch(corner, width, length, gate, source, folder, multiplier=1):
    """Threshold and resistance of a lone nfet_01v8 at the switch's gate and source voltages, from .op."""
    lines = [
        f"* threshold of the main switch at {corner['name']}",
        f".lib \"{ngspice.model_library()}\" {corner['process']}",
        f".temp {corner['temp']:g}",
        f"vg g 0 {gate:.6f}",
        f"vs s 0 {source:.6f}",
        f"vd d 0 {source + 1e-4:.6f}",
        f"x1 d g s 0 sky130_fd_pr__nfet_01v8 w={width:g} l={length:g} m={multiplier:g}",
        ".control",
        "set num_threads=1",
        "op",
        "let vth = @m.x1.msky130_fd_pr__nfet_01v8[vth]",
        "let id = @m.x1.msky130_fd_pr__nfet_01v8[id]",
        "echo \"vth = $&vth\"",
        "echo \"id = $&id\"",
        ".endc",
        ".end",
        "",
    ]
    values = ngspice.figures(ngspice.run("\n".join(lines), folder, "threshold"), ["vth", "id"])
    if values["id"] <= 0:
        raise SimulationError(f"the lone switch carries {values['id']:.3g} A at 0.1 mV")
    # the model's gds leaves out the source and drain resistance, so the op resistance is taken as Vds/Id
    return {"vth": values["vth"], "resistance": 1e-4 / values["id"]}


def hand_on_resistance(width, length, vgs, vth):
    """1/(mu Cox W/L (Vgs - Vth)) with the kit's low-field mobility and oxide."""
    if abs(length - 0.15) > 1e-9:
        raise SimulationError(f"the model constants hold for L = 0.15 um, not {length} um")
    if vgs <= vth:
        raise SimulationError(f"the switch is not on: Vgs {vgs:.3f} V, Vth {vth:.3f} V")
    k = MOBILITY * OXIDE_PERMITTIVITY / OXIDE_THICKNESS
    return 1.0 / (k * width / length * (vgs - vth))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kadcell.switch_bench")
    parser.add_argument("cell", nargs="?", default="bootstrap_switch")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--out", default="build/bench/switch")
    parser.add_argument("--bench", choices=("ron", "tracking", "both"), default="both")
    args = parser.parse_args(argv)
    try:
        chosen = ngspice.pick(args.corners.split(","))
        netlist = ROOT / args.netlist.format(cell=args.cell)
        for corner in chosen:
            if args.bench in ("tracking", "both"):
                summary = tracking(args.cell, netlist, corner, ROOT / args.out / args.cell / corner["name"])
                worst = summary["worst"]
                print(f"{args.cell} at {corner['name']}: tracking error {1000 * worst['error']:+.3f} mV "
                      f"({worst['error'] / LSB:+.2f} LSB) at {worst['input']:.3f} V, the worst of "
                      f"{len(summary['samples'])} samples of a 10 MHz sine; as a delay of "
                      f"{summary['delay_ns']:.3f} ns after the clock edge, a pedestal of "
                      f"{1000 * summary['pedestal']:+.3f} mV and {1000 * summary['residual']:.3f} mV left")
            if args.bench == "tracking":
                continue
            summary = on_resistance(args.cell, netlist, corner, ROOT / args.out / args.cell / corner["name"])
            print(f"{args.cell} at {corner['name']}: gate area {summary['gate_area_um2']:.2f} um2, "
                  f"transmission gate {summary['tg_width_um']:.3f}/{2 * summary['tg_width_um']:.3f} um")
            print(f"{'level (V)':>9} {'gate (V)':>9} {'bootstrapped (Ohm)':>19} {'transmission gate (Ohm)':>24}")
            for row in summary["rows"]:
                print(f"{row['level']:9.1f} {row['gate']:9.3f} {row['bs']:19.1f} {row['tg']:24.4g}")
    except (SimulationError, OSError) as error:
        print(f"switch_bench: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
