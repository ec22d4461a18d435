#!/usr/bin/env python3
"""On-resistances and acquisition of a bottom-plate switch on its extracted netlist, at one corner."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kadcell import catalog  # noqa: E402
from kadcell.switches import BottomPlateSwitch  # noqa: E402

LIMITS = ROOT / "signoff" / "frontend.limits.toml"
VREFP, VREFN = 1.4, 0.4
EDGE = 100e-12
PHASE = 22e-9
PROBE = 10e-6
BITS = 13
CLOSED_LOOP_TAU = 1.5e-9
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

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})")


class BenchError(RuntimeError):
    pass


def load_corner(name, path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the corners from {path}: {error}") from None
    for entry in data.get("corner", []):
        if entry.get("name") == name:
            try:
                return {"name": name, "process": entry["process"], "vdd": float(entry["vdd"]),
                        "temp": float(entry["temp"])}
            except (KeyError, TypeError, ValueError) as error:
                raise BenchError(f"corner {name} in {path} is incomplete: {error}") from None
    raise BenchError(f"{path} names no corner {name}")


def models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    path = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise BenchError(f"no model library at {path}")
    return path


def pulse(name, node, start, width, high, low=0.0, period=None):
    shape = f"pulse({low:g} {high:g} {start:g} {EDGE:g} {EDGE:g} {width:g}"
    return f"{name} {node} 0 {shape} {period:g})" if period else f"{name} {node} 0 {shape})"


def deck(cell, corner, netlist, d, vin, group):
    vdd = corner["vdd"]
    lines = [
        f"* switch_sizing {cell.name} d={d} vin={vin:g} at {corner['name']}",
        f".lib \"{models()}\" {corner['process']}",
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
        "xdut " + " ".join("0" if port == "vss" else port for port in cell.ports) + f" {cell.name}",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "tran 5p " + f"{STOP:g}",
        f"meas tran sample find v(bp) at={PHI1[0] + 1.5 * EDGE + PHASE - EARLY:g}",
        f"meas tran ref_before find v(bp) at={PROBE_REFERENCE[0] - 0.1e-9:g}",
        f"meas tran ref_during find v(bp) at={PROBE_REFERENCE[1] - 0.1e-9:g}",
        f"meas tran in_before find v(bp) at={PROBE_INPUT[0] - 0.1e-9:g}",
        f"meas tran in_during find v(bp) at={PROBE_INPUT[1] - 0.1e-9:g}",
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


def parse(text, names):
    if re.search(r"^\s*error\b|singular matrix|timestep too small|failed", text, re.I | re.M):
        line = next(line for line in text.splitlines()
                    if re.search(r"^\s*error\b|singular matrix|timestep too small|failed", line, re.I))
        raise BenchError(f"ngspice reported: {line.strip()}")
    values = {}
    for line in text.splitlines():
        match = MEASURE.match(line.strip())
        if not match and line.split("=")[0].strip() in names and "=" in line:
            raise BenchError(f"garbled figure: {line.strip()!r}")
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise BenchError(f"{match.group(1)} printed twice")
            value = float(match.group(2))
            if not math.isfinite(value):
                raise BenchError(f"{match.group(1)} is {value}")
            values[match.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{len(missing)} figures missing, first {missing[0]}")
    return values


def figures(values, d, group):
    """On-resistances, time constants and the acquisition error of one run."""
    reference = VREFP if d else VREFN
    r_reference = (values["ref_before"] - values["ref_during"]) / PROBE
    r_input = (values["in_before"] - values["in_during"]) / PROBE
    if r_reference <= 0 or r_input <= 0:
        raise BenchError(f"probe current raised the plate (reference {r_reference:g}, input {r_input:g} Ohm), "
                         "so a switch did not hold it")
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
        "acquisition_error_uv": error * 1e6,
        "acquisition_limit_uv": (VREFP - VREFN) / 2 ** BITS * 1e6,
    }


def problems(result, single):
    """What one run misses: the reference time constant, the clearance, the acquisition, and the agreement
    of the reference resistance with a lone device of the model."""
    found = []
    if result["tau_reference_ns"] > REFERENCE_TAU_MAX * 1e9:
        found.append(f"reference time constant {result['tau_reference_ns']:.4f} ns is above "
                     f"{REFERENCE_TAU_MAX * 1e9:g} ns")
    if result["clearance_ns"] <= 0:
        found.append("the reference switch turns on before the input switch is off")
    if result["acquisition_error_uv"] > result["acquisition_limit_uv"]:
        found.append(f"the plate misses {BITS}-bit accuracy at the sampling instant "
                     f"({result['acquisition_error_uv']:.1f} uV against {result['acquisition_limit_uv']:.1f} uV)")
    # the cell and a lone device must agree well within a factor of two
    if not 0.8 < result["r_reference_ohm"] / single < 1.25:
        found.append(f"reference resistance {result['r_reference_ohm']:.1f} Ohm against {single:.1f} Ohm "
                     "for the lone device")
    return found


def run(cell, corner, netlist, folder, d, vin, group):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck(cell, corner, netlist, d, vin, group))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    names = ["sample", "ref_before", "ref_during", "in_before", "in_during", "phi1_off", "gate_off", "phi2_on",
             "ref_on", "acquisition"]
    return figures(parse(result.stdout + result.stderr, names), d, group)


def single_device(cell, corner, folder, d):
    """On-resistance of the reference switch as one device of the model, with its gate at a rail."""
    device = next(device for device in cell.devices() if device.name == ("refp" if d else "refn"))
    vdd = corner["vdd"]
    model = "sky130_fd_pr__pfet_01v8" if d else "sky130_fd_pr__nfet_01v8"
    level = VREFP if d else VREFN
    gate, body, step = (0, vdd, -0.01) if d else (vdd, 0, 0.01)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join([
        f"* switch_sizing single {device.name} at {corner['name']}",
        f".lib \"{models()}\" {corner['process']}",
        f".temp {corner['temp']:g}",
        f"vd drain 0 {level + step:g}",
        f"vs source 0 {level:g}",
        f"vg gate 0 {gate:g}",
        f"vb body 0 {body:g}",
        f"x1 drain gate source body {model} w={device.finger / 1000:g} l={device.l:g} m={device.fingers}",
        ".control", "set num_threads=1", "op", f"let single = {abs(step):g}/abs(i(vd))", "print single",
        ".endc", ".end", ""]))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    return parse(result.stdout + result.stderr, ["single"])["single"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/switch_sizing.py")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--out", default="build/bench/switch_sizing")
    args = parser.parse_args(argv)

    failed = False
    try:
        corner = load_corner(args.corner)
        print(f"{'cell':26} {'run':7} {'ref':5} {'R ref':>7} {'single':>7} {'tau ref':>8} {'R in':>7} "
              f"{'tau in':>7} {'error':>7} {'off':>6} {'on':>6} {'clear':>6}")
        print(f"{'':26} {'':7} {'':5} {'(Ohm)':>7} {'(Ohm)':>7} {'(ns)':>8} {'(Ohm)':>7} {'(ns)':>7} {'(uV)':>7} "
              f"{'(ns)':>6} {'(ns)':>6} {'(ns)':>6}")
        for name in args.cells:
            try:
                cell = catalog.find(name)
            except KeyError as error:
                raise BenchError(error.args[0]) from None
            if not isinstance(cell, BottomPlateSwitch) or cell.fixed:
                raise BenchError(f"{name} is not a bottom-plate switch with a d input")
            netlist = ROOT / args.netlist.format(cell=name)
            if not netlist.is_file():
                raise BenchError(f"no netlist at {netlist}; run signoff extract signoff/frontend.toml {name}")
            group = cell.group * 1e-12
            for label, d, vin in RUNS:
                folder = ROOT / args.out / name / args.corner / label
                result = run(cell, corner, netlist, folder, d, vin, group)
                single = single_device(cell, corner, folder / "single", d)
                print(f"{name:26} {label:7} {result['reference']:5} {result['r_reference_ohm']:7.1f} "
                      f"{single:7.1f} {result['tau_reference_ns']:8.4f} {result['r_input_ohm']:7.1f} "
                      f"{result['tau_input_ns']:7.4f} {result['acquisition_error_uv']:7.2f} "
                      f"{result['off_delay_ns']:6.3f} {result['on_delay_ns']:6.3f} {result['clearance_ns']:6.3f}")
                for problem in problems(result, single):
                    print(f"{name} {label}: {problem}")
                    failed = True
    except (BenchError, OSError) as error:
        print(f"switch_sizing: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
