#!/usr/bin/env python3
"""Sweep nfet_01v8 and pfet_01v8 of sky130A in ngspice and write design/device_table.csv.

Run from the project root: make tables (python3 design/device_table.py --workers 3)
"""

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kadcell import ngspice  # noqa: E402
from kadcell.devices import COLUMNS, DEVICES  # noqa: E402
from kadcell.ngspice import SimulationError  # noqa: E402

SCRIPT = "python3 design/device_table.py"
OUTPUT = "design/device_table.csv"
RUNS = ROOT / "build" / "device_table"
CORNERS = ("tt", "ss_cold", "ff_hot")

WIDTH_UM = 10.0
VDS = 0.5
LENGTHS_UM = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0)
DENSITIES = (0.1, 0.15, 0.2, 0.3, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 5.0, 7.0, 10.0, 15.0, 20.0, 30.0, 50.0)
FLICKER_HZ = 1e3
WHITE_HZ = 1e9
BOLTZMANN = 1.380649e-23

# the servo drives the gate through a tanh limit, which keeps the first Newton steps of the operating point
# in a range the models accept. Its gain leaves well under 1 mV of drain error.
SERVO_GAIN = 1e4
SERVO_SPAN = 2.5
SERVO_REACH = 0.98
DRAIN_TOLERANCE = 1e-3
CURRENT_TOLERANCE = 1e-4

MODEL = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8"}

# ngspice falls back from dynamic to true gmin stepping on some PMOS operating points, so this warning is
# let through and the drain, current and gate checks of every point judge the result. Any other stepping
# failure is refused.
RECOVERED = re.compile(r"^\s*warning: dynamic gmin stepping failed\s*$", re.IGNORECASE)

OP_VALUES = ("drain", "gate", "id", "gm", "gds", "vth", "vdsat", "cgg")
NOISE_VALUES = ("frequency_low", "frequency_high", "total_low", "total_high", "flicker_low", "flicker_high")


def bias(device, corner, vds=VDS):
    vdd = corner["vdd"]
    if device == "nfet_01v8":
        return {"vdd": vdd, "vds": vds, "source": 0.0, "drain": vds, "centre": 1.0}
    return {"vdd": vdd, "vds": vds, "source": vdd, "drain": vdd - vds, "centre": vdd - 1.0}


def name(point, index, value):
    return f"p{point}_l{index}_{value}"


def probe(device, index, value):
    return f"@m.x{index}.m{MODEL[device]}[{value}]"


def deck(device, corner, vds=VDS, lengths=LENGTHS_UM, densities=DENSITIES, width=WIDTH_UM, library=None):
    library = library or ngspice.model_library()
    levels = bias(device, corner, vds)
    model = MODEL[device]
    lines = [
        f"* device_table {device} at {corner['name']}, Vds {vds:g} V, written by {SCRIPT}",
        f".lib \"{library}\" {corner['process']}",
        f".temp {corner['temp']:g}",
        ".options reltol=1e-6 abstol=1e-15 itl1=100",
        f"vdd vdd 0 {levels['vdd']:g}",
    ]
    for index, length in enumerate(lengths):
        if device == "nfet_01v8":
            lines += [f"iref{index} 0 d{index} dc 1u",
                      f"x{index} d{index} g{index} 0 0 {model} w={width:g} l={length:g}"]
        else:
            lines += [f"iref{index} d{index} 0 dc 1u",
                      f"x{index} d{index} g{index} vdd vdd {model} w={width:g} l={length:g}"]
        lines += [
            f"bservo{index} c{index} 0 v = {levels['centre']:g} + {SERVO_SPAN:g}*tanh({SERVO_GAIN:g}*"
            f"(v(d{index}) - {levels['drain']:g}))",
            f"lservo{index} c{index} g{index} 1e9",
            f"cgate{index} g{index} in{index} 1",
            f"vin{index} in{index} 0 dc 0 ac 1",
            f"cdrain{index} d{index} m{index} 1",
            f"vsense{index} m{index} 0 dc 0",
            f"hout{index} o{index} {f'o{index - 1}' if index else '0'} vsense{index} 1",
            f".nodeset v(d{index})={levels['drain']:g} v(c{index})={levels['centre']:g} "
            f"v(g{index})={levels['centre']:g}",
        ]

    # every drain current is summed into one output, and the kit's per-device breakdown of that one
    # noise run separates the devices, because each device reaches the output only through its own sense
    output = f"o{len(lengths) - 1}"
    lines += [".control", "set num_threads=1"]
    for point, density in enumerate(densities):
        current = density * width * 1e-6
        lines += [f"alter iref{index} dc = {current:.6e}" for index in range(len(lengths))]
        lines.append("op")
        for index in range(len(lengths)):
            sources = {"drain": f"v(d{index})", "gate": f"v(g{index})"}
            for value in OP_VALUES:
                lines.append(f"let {name(point, index, value)} = {sources.get(value, probe(device, index, value))}")
            lines.append("print " + " ".join(name(point, index, value) for value in OP_VALUES))

        lines += [f"noise v({output}) vin0 lin 2 {FLICKER_HZ:g} {WHITE_HZ:g} 1", f"setplot noise{2 * point + 1}"]
        for index in range(len(lengths)):
            generator = f"onoise.m.x{index}.m{model}"
            lines += [
                f"let {name(point, index, 'frequency_low')} = frequency[0]",
                f"let {name(point, index, 'frequency_high')} = frequency[1]",
                f"let {name(point, index, 'total_low')} = {generator}[0]^2",
                f"let {name(point, index, 'total_high')} = {generator}[1]^2",
                f"let {name(point, index, 'flicker_low')} = {generator}.1overf[0]^2",
                f"let {name(point, index, 'flicker_high')} = {generator}.1overf[1]^2",
                "print " + " ".join(name(point, index, value) for value in NOISE_VALUES),
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def expected_names(lengths=LENGTHS_UM, densities=DENSITIES):
    return [name(point, index, value) for point in range(len(densities)) for index in range(len(lengths))
            for value in OP_VALUES + NOISE_VALUES]


def parse(text, names):
    return ngspice.read(text, names, RECOVERED)


def figures(device, corner, length, density, values, vds=VDS, width=WIDTH_UM):
    """One table row from the printed values of one point, or None once the device leaves saturation."""
    levels = bias(device, corner, vds)
    where = f"{device} L = {length:g} um, {density:g} uA/um at {corner['name']}"
    target = density * width * 1e-6

    drain_error = values["drain"] - levels["drain"]
    if abs(drain_error) > DRAIN_TOLERANCE:
        raise SimulationError(f"{where}: the servo left the drain {drain_error * 1e3:.2f} mV off")
    if abs(values["gate"] - levels["centre"]) > SERVO_REACH * SERVO_SPAN:
        raise SimulationError(f"{where}: the servo reached its limit with the gate at {values['gate']:.3f} V")
    current = abs(values["id"])
    if abs(current - target) > CURRENT_TOLERANCE * target:
        raise SimulationError(f"{where}: drain current {current:.6e} A against {target:.6e} A")
    if abs(values["frequency_low"] / FLICKER_HZ - 1) > 1e-6 or abs(values["frequency_high"] / WHITE_HZ - 1) > 1e-6:
        raise SimulationError(f"{where}: noise at {values['frequency_low']:g} and {values['frequency_high']:g} Hz")

    drain_source = abs(values["drain"] - levels["source"])
    vdsat = abs(values["vdsat"])
    if vdsat >= drain_source:
        return None

    gm, gds, cgg = values["gm"], values["gds"], values["cgg"]
    white = values["total_high"] - values["flicker_high"]
    flicker = values["flicker_low"] / gm ** 2 if gm > 0 else math.inf
    kelvin = corner["temp"] + 273.15
    row = {
        "corner": corner["name"],
        "device": device,
        "l_um": length,
        "w_um": width,
        "vds_v": drain_source,
        "current_density_ua_per_um": density,
        "id_a": current,
        "vgs_v": abs(values["gate"] - levels["source"]),
        "vth_v": abs(values["vth"]),
        "vdsat_v": vdsat,
        "gm_s": gm,
        "gds_s": gds,
        "gm_id": gm / current,
        "gm_gds": gm / gds if gds > 0 else math.inf,
        "cgg_f": cgg,
        "ft_hz": gm / (2 * math.pi * cgg) if cgg > 0 else math.inf,
        "gamma": white / (4 * BOLTZMANN * kelvin * gm) if gm > 0 else math.inf,
        "flicker_v2_per_hz_1k": flicker,
        "flicker_v2_um2_per_hz_1k": flicker * width * length,
    }
    for key, value in row.items():
        if key not in ("corner", "device") and not (math.isfinite(value) and value > 0):
            raise SimulationError(f"{where}: {key} is {value}")
    return row


def rows_of(device, corner, values, vds=VDS, lengths=LENGTHS_UM, densities=DENSITIES):
    rows = []
    for index, length in enumerate(lengths):
        curve = []
        for point, density in enumerate(densities):
            found = {value: values[name(point, index, value)] for value in OP_VALUES + NOISE_VALUES}
            row = figures(device, corner, length, density, found, vds)
            if row is None:
                break
            curve.append(row)
        if len(curve) < 2:
            raise SimulationError(f"{device} L = {length:g} um at {corner['name']} is out of saturation from "
                                  f"{densities[len(curve)]:g} uA/um, which leaves fewer than two points")
        rows += curve
    return rows


def run(device, corner, folder, vds=VDS):
    output = ngspice.run(deck(device, corner, vds), folder, "deck", RECOVERED)
    return rows_of(device, corner, parse(output, expected_names()), vds)


def format_row(row):
    return ",".join(row[key] if key in ("corner", "device") else f"{row[key]:.6g}" for key in COLUMNS)


def write(rows, path, command, vds):
    order = {corner: position for position, corner in enumerate(CORNERS)}
    rows = sorted(rows, key=lambda row: (order.get(row["corner"], len(order)), row["corner"],
                                         DEVICES.index(row["device"]), row["l_um"],
                                         row["current_density_ua_per_um"]))
    text = [f"# generated by {command}; sky130A, W = {WIDTH_UM:g} um, Vds = {vds:g} V, Vsb = 0",
            ",".join(COLUMNS)] + [format_row(row) for row in rows]
    Path(path).write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="design/device_table.py")
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs at once, one thread each")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--vds", type=float, default=VDS, metavar="VOLTS", help="drain-source voltage magnitude")
    parser.add_argument("--out", default=OUTPUT)
    args = parser.parse_args(argv)

    options = []
    if args.corners != ",".join(CORNERS):
        options.append(f"--corners {args.corners}")
    if args.vds != VDS:
        options.append(f"--vds {args.vds:g}")
    command = " ".join([SCRIPT] + options) if options else f"make tables ({SCRIPT})"

    try:
        if args.workers < 1:
            raise SimulationError("--workers must be at least 1")
        if args.vds <= 0:
            raise SimulationError("--vds must be positive")
        chosen = ngspice.pick(args.corners.split(","))
        ngspice.model_library()

        jobs = [(device, corner) for corner in chosen for device in DEVICES]
        start = time.time()
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            futures = [pool.submit(run, device, corner, RUNS / f"{corner['name']}_{device}", args.vds)
                       for device, corner in jobs]
            rows = []
            for (device, corner), future in zip(jobs, futures):
                found = future.result()
                rows += found
                print(f"{device} at {corner['name']}: {len(found)} points")
        write(rows, ROOT / args.out, command, args.vds)
        print(f"wrote {args.out}: {len(rows)} points in {time.time() - start:.0f} s")
    except (SimulationError, OSError) as error:
        print(f"device_table: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
