#!/usr/bin/env python3
"""On-resistances and acquisition of a bottom-plate switch on its extracted netlist, at one corner."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kadcell import catalog, ngspice  # noqa: E402
from kadcell.ngspice import SimulationError  # noqa: E402
from kadcell.switches import BottomPlateSwitch  # noqa: E402

VREFP, VREFN = 1.4, 0.4
EDGE = 100e-12
PHASE = 22e-9
PROBE = 10e-6
BITS = 13
REFERENCE_TAU_MAX = 0.1e-9

# phase windows (start of the rising edge) and the probe current windows, in s
PHI2 = (1e-9, 36.1e-9)
PHI1 = (12.5e-9, 59.75e-9)
GATE_OFF = 0.3
# the top plate opens with phi1e, this much before phi1 falls, and freezes the sample there
EARLY = 0.5e-9
PROBE_REFERENCE = (48e-9, 56e-9)
PROBE_INPUT = (71e-9, 79e-9)
STOP = 82e-9

# (run, d, vin): the input steps a full volt from the reference that d selects
RUNS = [("up", 0, 1.4), ("down", 1, 0.4), ("middle", 0, 0.9)]

# a lone device of the drawn size, with 10 mV across it, must agree with the cell within these ratios
LONE_STEP = 0.01
LONE_LOW, LONE_HIGH = 0.8, 1.25

NAMES = ["sample", "ref_before", "ref_during", "in_before", "in_during", "gate_in", "phi1_off", "gate_off",
         "phi2_on", "ref_on", "acquisition"]


def deck(cell, corner, netlist, ports, d, vin, group):
    vdd = corner["vdd"]
    lines = [
        f"* switch_sizing {cell.name} d={d} vin={vin:g} at {corner['name']}",
        f".lib \"{ngspice.model_library()}\" {corner['process']}",
        f".include \"{netlist.resolve()}\"",
        f".temp {corner['temp']:g}",
        f"vvdd vdd 0 {vdd:g}",
        f"vvin vin 0 {vin:g}",
        f"vvrefp vrefp 0 {VREFP:g}",
        f"vvrefn vrefn 0 {VREFN:g}",
        f"vd d 0 {d * vdd:g}",
        f"vphi1 phi1 0 pwl(0 0 {PHI1[0]:g} 0 {PHI1[0] + EDGE:g} {vdd:g} {PHI1[0] + EDGE + PHASE:g} {vdd:g} "
        f"{PHI1[0] + 2 * EDGE + PHASE:g} 0 {PHI1[1]:g} 0 {PHI1[1] + EDGE:g} {vdd:g} "
        f"{PHI1[1] + EDGE + PHASE:g} {vdd:g} {PHI1[1] + 2 * EDGE + PHASE:g} 0)",
        f"vphi2 phi2 0 pwl(0 0 {PHI2[0]:g} 0 {PHI2[0] + EDGE:g} {vdd:g} {PHI2[0] + EDGE + 10e-9:g} {vdd:g} "
        f"{PHI2[0] + 2 * EDGE + 10e-9:g} 0 {PHI2[1]:g} 0 {PHI2[1] + EDGE:g} {vdd:g} "
        f"{PHI2[1] + EDGE + PHASE:g} {vdd:g} {PHI2[1] + 2 * EDGE + PHASE:g} 0)",
        f"iprobe bp 0 pwl(0 0 {PROBE_REFERENCE[0]:g} 0 {PROBE_REFERENCE[0] + EDGE:g} {PROBE:g} "
        f"{PROBE_REFERENCE[1]:g} {PROBE:g} {PROBE_REFERENCE[1] + EDGE:g} 0 {PROBE_INPUT[0]:g} 0 "
        f"{PROBE_INPUT[0] + EDGE:g} {PROBE:g} {PROBE_INPUT[1]:g} {PROBE:g} {PROBE_INPUT[1] + EDGE:g} 0)",
        f"cgroup bp 0 {group:g}",
        "xdut " + " ".join("0" if port == "vss" else port for port in ports) + f" {cell.name}",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "tran 5p " + f"{STOP:g}",
        f"meas tran sample find v(bp) at={PHI1[0] + 1.5 * EDGE + PHASE - EARLY:g}",
        f"meas tran ref_before find v(bp) at={PROBE_REFERENCE[0] - 0.1e-9:g}",
        f"meas tran ref_during find v(bp) at={PROBE_REFERENCE[1] - 0.1e-9:g}",
        f"meas tran in_before find v(bp) at={PROBE_INPUT[0] - 0.1e-9:g}",
        f"meas tran in_during find v(bp) at={PROBE_INPUT[1] - 0.1e-9:g}",
        f"meas tran gate_in find v(xdut.gate) at={PROBE_INPUT[1] - 0.1e-9:g}",
        f"meas tran phi1_off when v(phi1)={vdd / 2:g} fall=1",
        f"meas tran gate_off when v(xdut.gate)={vin + GATE_OFF:g} fall=1 from={PHI1[0] + PHASE:g}",
        f"meas tran phi2_on when v(phi2)={vdd / 2:g} rise=2",
        f"meas tran ref_on when v(xdut.pref)={vdd / 2:g} fall=2" if d else
        f"meas tran ref_on when v(xdut.ngate)={vdd / 2:g} rise=2",
        # meas prints seven digits, so the small difference is printed on its own
        f"let acquisition = abs(sample - {vin:g})",
        "print acquisition",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def figures(values, d, group):
    """On-resistances, time constants and the acquisition error of one run."""
    r_reference = (values["ref_before"] - values["ref_during"]) / PROBE
    r_input = (values["in_before"] - values["in_during"]) / PROBE
    if r_reference <= 0 or r_input <= 0:
        raise SimulationError(f"probe current raised the plate (reference {r_reference:g}, input {r_input:g} "
                              "Ohm), so a switch did not hold it")
    error = values["acquisition"]
    off = values["gate_off"] - values["phi1_off"]
    on = values["ref_on"] - values["phi2_on"]
    return {
        "off_delay_ns": off * 1e9,
        "on_delay_ns": on * 1e9,
        "clearance_ns": (values["phi2_on"] - values["phi1_off"] + on - off) * 1e9,
        "reference": "vrefp" if d else "vrefn",
        "r_reference_ohm": r_reference,
        "tau_reference_ns": r_reference * group * 1e9,
        "r_input_ohm": r_input,
        "tau_input_ns": r_input * group * 1e9,
        "gate_input_v": values["gate_in"],
        "acquisition_error_uv": error * 1e6,
        "acquisition_limit_uv": (VREFP - VREFN) / 2 ** BITS * 1e6,
    }


def problems(result, single, single_input=None):
    """What one run misses: the reference time constant, the clearance, the acquisition, and the agreement
    of the on-resistances with a lone device of the model."""
    found = []
    if result["tau_reference_ns"] > REFERENCE_TAU_MAX * 1e9:
        found.append(f"reference time constant {result['tau_reference_ns']:.4f} ns is above "
                     f"{REFERENCE_TAU_MAX * 1e9:g} ns")
    if result["clearance_ns"] <= 0:
        found.append("the reference switch turns on before the input switch is off")
    if result["acquisition_error_uv"] > result["acquisition_limit_uv"]:
        found.append(f"the plate misses {BITS}-bit accuracy at the sampling instant "
                     f"({result['acquisition_error_uv']:.1f} uV against {result['acquisition_limit_uv']:.1f} uV)")
    if not LONE_LOW < result["r_reference_ohm"] / single < LONE_HIGH:
        found.append(f"reference resistance {result['r_reference_ohm']:.1f} Ohm against {single:.1f} Ohm "
                     "for the lone device")
    if single_input is not None and not LONE_LOW < result["r_input_ohm"] / single_input < LONE_HIGH:
        found.append(f"input resistance {result['r_input_ohm']:.1f} Ohm against {single_input:.1f} Ohm "
                     "for the lone device")
    return found


def results(output, d, group):
    return figures(ngspice.read(output, NAMES), d, group)


def measure(cell, corner, netlist, ports, folder, d, vin, group):
    return results(ngspice.run(deck(cell, corner, netlist, ports, d, vin, group), folder), d, group)


def lone_deck(device, corner, level, gate):
    """One device of the drawn size and fingers, its source at level, its body as drawn, 10 mV across it."""
    rails = {"vss": 0.0, "vdd": corner["vdd"]}
    if device.body not in rails:
        raise SimulationError(f"{device.name} has its body on {device.body}, not on a rail")
    model = "sky130_fd_pr__nfet_01v8" if device.kind == "n" else "sky130_fd_pr__pfet_01v8"
    step = LONE_STEP if device.kind == "n" else -LONE_STEP
    return "\n".join([
        f"* switch_sizing lone {device.name} at {corner['name']}",
        f".lib \"{ngspice.model_library()}\" {corner['process']}",
        f".temp {corner['temp']:g}",
        f"vd drain 0 {level + step:g}",
        f"vs source 0 {level:g}",
        f"vg gate 0 {gate:.6g}",
        f"vb body 0 {rails[device.body]:g}",
        f"x1 drain gate source body {model} w={device.finger / 1000:g} l={device.l:g} m={device.fingers}",
        ".control", "set num_threads=1", "op", f"let single = {LONE_STEP:g}/abs(i(vd))", "print single",
        ".endc", ".end", ""])


def drawn(cell, name):
    for device in cell.devices():
        if device.name == name:
            return device
    raise SimulationError(f"{cell.name} draws no device {name}")


def lone_resistance(device, corner, folder, level, gate):
    output = ngspice.run(lone_deck(device, corner, level, gate), folder)
    return ngspice.figures(output, ["single"])["single"]


def reference_device(cell, corner, folder, d):
    """The reference switch that d selects, its gate at the rail that turns it on."""
    device = drawn(cell, "refp" if d else "refn")
    return lone_resistance(device, corner, folder, VREFP if d else VREFN, 0.0 if d else corner["vdd"])


def input_device(cell, corner, folder, vin, gate):
    """The input switch, its gate at the boosted level that the cell reached."""
    return lone_resistance(drawn(cell, "switch"), corner, folder, vin, gate)


def cell_ports(cell, netlist):
    ports = ngspice.subckt_ports(netlist, cell.name)
    if sorted(ports) != sorted(cell.ports):
        raise SimulationError(f"the extracted {cell.name} has ports {' '.join(ports)}, "
                              f"the cell {' '.join(cell.ports)}")
    return ports


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/switch_sizing.py")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--out", default="build/bench/switch_sizing")
    args = parser.parse_args(argv)

    failed = False
    try:
        corner = ngspice.pick([args.corner])[0]
        print(f"{'cell':26} {'run':7} {'ref':5} {'R ref':>7} {'single':>7} {'tau ref':>8} {'R in':>7} {'single':>7} "
              f"{'gate':>6} {'tau in':>7} {'error':>7} {'off':>6} {'on':>6} {'clear':>6}")
        print(f"{'':26} {'':7} {'':5} {'(Ohm)':>7} {'(Ohm)':>7} {'(ns)':>8} {'(Ohm)':>7} {'(Ohm)':>7} {'(V)':>6} "
              f"{'(ns)':>7} {'(uV)':>7} {'(ns)':>6} {'(ns)':>6} {'(ns)':>6}")
        for name in args.cells:
            try:
                cell = catalog.find(name)
            except KeyError as error:
                raise SimulationError(error.args[0]) from None
            if not isinstance(cell, BottomPlateSwitch) or cell.fixed:
                raise SimulationError(f"{name} is not a bottom-plate switch with a d input")
            netlist = ROOT / args.netlist.format(cell=name)
            ports = cell_ports(cell, netlist)
            group = cell.group * 1e-12
            for label, d, vin in RUNS:
                folder = ROOT / args.out / name / args.corner / label
                result = measure(cell, corner, netlist, ports, folder, d, vin, group)
                single = reference_device(cell, corner, folder / "lone_reference", d)
                single_input = input_device(cell, corner, folder / "lone_input", vin, result["gate_input_v"])
                print(f"{name:26} {label:7} {result['reference']:5} {result['r_reference_ohm']:7.1f} "
                      f"{single:7.1f} {result['tau_reference_ns']:8.4f} {result['r_input_ohm']:7.1f} {single_input:7.1f} "
                      f"{result['gate_input_v']:6.3f} {result['tau_input_ns']:7.4f} "
                      f"{result['acquisition_error_uv']:7.2f} {result['off_delay_ns']:6.3f} "
                      f"{result['on_delay_ns']:6.3f} {result['clearance_ns']:6.3f}")
                for problem in problems(result, single, single_input):
                    print(f"{name} {label}: {problem}")
                    failed = True
    except (SimulationError, OSError) as error:
        print(f"switch_sizing: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
