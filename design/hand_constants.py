#!/usr/bin/env python3
"""Measure the constants that kadcell/sizing.py takes from the kit at tt and print them beside its own values:
the body coefficients, the flicker exponents and the drain capacitance per um of width.

Run from the project root: python3 design/hand_constants.py
"""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kadcell import ngspice, sizing  # noqa: E402
from kadcell.ngspice import SimulationError  # noqa: E402

SCRIPT = "python3 design/hand_constants.py"
RUNS = ROOT / "build" / "hand_constants"
MODEL = {sizing.NMOS: "sky130_fd_pr__nfet_01v8", sizing.PMOS: "sky130_fd_pr__pfet_01v8"}
SECTIONS = ("body", "flicker", "drain")

# body fit at the device table's width and Vds
BODY_WIDTH = 10.0
BODY_VDS = 0.5
BODY_VSB = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5)
BODY_DENSITIES = (0.5, 2.0, 5.0)

FLICKER_LOW = 1e3
FLICKER_HIGH = 1e4
CAP_FREQUENCY = 1e6

# drain diffusion of one finger, as the allowance of the hand sizing takes it
DIFFUSION = 0.29
MAIN = ("pair", "source", "sink")
NODES = {"fold": ("pair", "source"), "sink": ("sink",)}
VARIANTS = ("bare", "junction")

# the servo drives the gate through a tanh limit and 1 GH, so it sets the drain level at DC only
SERVO_GAIN = 1e4
SERVO_SPAN = 2.5
DRAIN_TOLERANCE = 1e-3


def body_devices():
    return [(kind, length) for kind in (sizing.NMOS, sizing.PMOS) for length, _ in sizing.BODY_EFFECT[kind]]


def servoed(name, kind, drain_level, source, gate_centre, current, geometry, bulk=None):
    """One device whose gate is servoed until it carries current with its drain at drain_level. The gate is
    held at AC ground through 1 F, and an AC current source on the drain reads the drain admittance."""
    model = MODEL[kind]
    bulk = bulk or ("0" if kind == sizing.NMOS else "vdd")
    feed = f"i{name} 0 d{name} dc {current:.6e}" if kind == sizing.NMOS else f"i{name} d{name} 0 dc {current:.6e}"
    return [
        feed,
        f"x{name} d{name} g{name} {source} {bulk} {model} {geometry}",
        f"bservo{name} c{name} 0 v = {gate_centre:g} + {SERVO_SPAN:g}*tanh({SERVO_GAIN:g}*"
        f"(v(d{name}) - {drain_level:.4f}))",
        f"lservo{name} c{name} g{name} 1e9",
        f"cgate{name} g{name} in{name} 1",
        f"vin{name} in{name} 0 dc 0 ac 0",
        f"iac{name} 0 d{name} dc 0 ac 0",
        f".nodeset v(d{name})={drain_level:.4f} v(g{name})={gate_centre:g} v(c{name})={gate_centre:g}",
    ]


def hand_points(sized=None):
    """Part, finger width and tt drain and source levels of the main devices, from the hand sizing unless
    sized gives another design as (design, results, limits)."""
    design, results, limits = sized or sizing.run()
    level = results["tt"]["levels"]
    vdd = limits.corners["tt"].vdd
    ends = {
        "pair": {"drain": level["fold"], "source": level["tail"]},
        "source": {"drain": level["fold"], "source": vdd},
        "sink": {"drain": level["sink_top"], "source": 0.0},
    }
    points = {}
    for role in MAIN:
        part = design.parts[("main", role)]
        points[role] = {"part": part, "finger": round(part.w / part.fingers, 3), **ends[role]}
    return points, vdd


def deck(points, vdd, sections=SECTIONS, library=None):
    library = library or ngspice.model_library()
    lines = [
        f"* hand sizing constants at tt, written by {SCRIPT}",
        f".lib \"{library}\" tt",
        ".temp 27",
        ".options reltol=1e-6 abstol=1e-15",
        f"vdd vdd 0 {vdd:g}",
        "vbulk bulkn 0 0",
        "ebulk bulkp vdd bulkn 0 -1",
    ]

    # body: table width and Vds, bulk moved by vsb
    if "body" in sections:
        for index, (kind, length) in enumerate(body_devices()):
            for step, density in enumerate(BODY_DENSITIES):
                if kind == sizing.NMOS:
                    drain, source, centre, bulk = BODY_VDS, "0", 1.0, "bulkn"
                else:
                    drain, source, centre, bulk = vdd - BODY_VDS, "vdd", vdd - 1.0, "bulkp"
                lines += servoed(f"b{index}_{step}", kind, drain, source, centre, density * BODY_WIDTH * 1e-6,
                                 f"w={BODY_WIDTH:g} l={length:g}", bulk)

    # main devices at the hand operating point, one finger each, with and without drain areas
    if "flicker" in sections or "drain" in sections:
        for role, found in points.items():
            part, finger = found["part"], found["finger"]
            if part.kind == sizing.NMOS:
                source, centre = f"s{role}", found["source"] + 0.8
                lines.append(f"vs{role} s{role} 0 {found['source']:.4f}")
            else:
                source, centre = "vdd", vdd - 0.8
            bare = f"w={finger:g} l={part.l:g}"
            geometry = {"bare": bare,
                        "junction": f"{bare} ad={DIFFUSION * finger:.4f} pd={2 * (finger + DIFFUSION):.4f}"}
            for variant in VARIANTS:
                lines += servoed(f"{role}_{variant}", part.kind, found["drain"], source, centre,
                                 part.current / part.fingers, geometry[variant])

    lines += [".control", "set num_threads=1"]
    if "body" in sections:
        for step, vsb in enumerate(BODY_VSB):
            lines += [f"alter vbulk dc = {-vsb:g}", "op"]
            names = [f"b{index}_{density}" for index in range(len(body_devices()))
                     for density in range(len(BODY_DENSITIES))]
            for name in names:
                lines += [f"let gate_{name}_{step} = v(g{name})", f"let drain_{name}_{step} = v(d{name})"]
            lines.append("print " + " ".join(f"gate_{name}_{step} drain_{name}_{step}" for name in names))
        lines.append("alter vbulk dc = 0")

    # each noise run keeps its per-device breakdown (the last argument), and its spectra are the plot before
    # the integrated one that it leaves current
    if "flicker" in sections:
        for role in MAIN:
            model = MODEL[points[role]["part"].kind]
            name = f"{role}_bare"
            generator = f"onoise.m.x{name}.m{model}.1overf"
            lines += [
                f"alter @vin{name}[acmag] = 1",
                f"noise v(d{name}) vin{name} dec 1 {FLICKER_LOW:g} {FLICKER_HIGH:g} 1",
                "setplot previous",
                f"let flicker_{role}_low = {generator}[0]^2",
                f"let flicker_{role}_high = {generator}[1]^2",
                f"let flicker_{role}_at_low = frequency[0]",
                f"let flicker_{role}_at_high = frequency[1]",
                f"print flicker_{role}_low flicker_{role}_high flicker_{role}_at_low flicker_{role}_at_high",
                f"alter @vin{name}[acmag] = 0",
            ]

    if "drain" in sections:
        names = [f"{role}_{variant}" for role in MAIN for variant in VARIANTS]
        lines.append("op")
        for role in MAIN:
            model = MODEL[points[role]["part"].kind]
            name = f"{role}_junction"
            lines.append(f"let parts_{role} = @m.x{name}.m{model}[cgdo] + @m.x{name}.m{model}[capbd]")
        lines += [f"let level_{name} = v(d{name})" for name in names]
        lines.append("print " + " ".join(f"level_{name}" for name in names)
                     + " " + " ".join(f"parts_{role}" for role in MAIN))
        lines += [f"alter @iac{name}[acmag] = 1" for name in names]
        lines.append(f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}")
        lines += [f"let cap_{name} = imag(1/v(d{name}))/(2*pi*{CAP_FREQUENCY:g})" for name in names]
        lines.append("print " + " ".join(f"cap_{name}" for name in names))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def expected_names(sections=SECTIONS):
    names = []
    if "body" in sections:
        for step in range(len(BODY_VSB)):
            for index in range(len(body_devices())):
                for density in range(len(BODY_DENSITIES)):
                    names += [f"gate_b{index}_{density}_{step}", f"drain_b{index}_{density}_{step}"]
    for role in MAIN:
        if "flicker" in sections:
            names += [f"flicker_{role}_low", f"flicker_{role}_high", f"flicker_{role}_at_low",
                      f"flicker_{role}_at_high"]
        if "drain" in sections:
            names += [f"parts_{role}"] + [f"{kind}_{role}_{variant}" for kind in ("level", "cap")
                                           for variant in VARIANTS]
    return names


def body_coefficient(gates, vsb=BODY_VSB):
    """Least-squares k, through the origin, of the Vgs shift against sqrt(phi + vsb) - sqrt(phi)."""
    if len(gates) != len(vsb) or len(gates) < 2:
        raise SimulationError(f"{len(gates)} gate voltages for {len(vsb)} body levels")
    shifts = [abs(gate - gates[0]) for gate in gates]
    terms = [math.sqrt(sizing.BODY_PHI + value) - math.sqrt(sizing.BODY_PHI) for value in vsb]
    return sum(term * shift for term, shift in zip(terms, shifts)) / sum(term * term for term in terms)


def flicker_exponent(low, high, frequency_low=FLICKER_LOW, frequency_high=FLICKER_HIGH):
    if not (low > 0 and high > 0):
        raise SimulationError(f"flicker densities {low:g} and {high:g} V^2/Hz are not both positive")
    return math.log(low / high) / math.log(frequency_high / frequency_low)


def check_level(where, measured, wanted):
    if abs(measured - wanted) > DRAIN_TOLERANCE:
        raise SimulationError(f"{where}: the servo left the drain at {measured:.4f} V, not {wanted:.4f} V")


def check_frequency(where, measured, wanted):
    if abs(measured / wanted - 1) > 1e-6:
        raise SimulationError(f"{where}: noise point at {measured:g} Hz, not {wanted:g} Hz")


def node_allowances(found, variant="bare"):
    """Drain capacitance per um at the fold node and at the sink top, each averaged over the widths of the
    drains on that node."""
    allowances = {}
    for node, roles in NODES.items():
        widths = {role: found["points"][role]["part"].w for role in roles}
        allowances[node] = (sum(found["drain_cap"][(role, variant)] * widths[role] for role in roles)
                            / sum(widths.values()))
    return allowances


def measure(folder=RUNS, sections=SECTIONS, library=None, at=None):
    """The constants at the points of hand_points, or at the (points, vdd) given."""
    unknown = [section for section in sections if section not in SECTIONS]
    if unknown:
        raise SimulationError(f"unknown section {unknown[0]} (sections: {', '.join(SECTIONS)})")
    points, vdd = at or hand_points()
    output = ngspice.run(deck(points, vdd, sections, library), folder, "hand_constants")
    values = ngspice.figures(output, expected_names(sections))
    found = {"points": points, "body": {}, "flicker": {}, "drain_cap": {}, "overlap_junction": {}}

    if "body" in sections:
        for index, (kind, length) in enumerate(body_devices()):
            drain = BODY_VDS if kind == sizing.NMOS else vdd - BODY_VDS
            coefficients = []
            for density in range(len(BODY_DENSITIES)):
                name = f"b{index}_{density}"
                for step in range(len(BODY_VSB)):
                    check_level(f"{kind} L = {length:g} um", values[f"drain_{name}_{step}"], drain)
                coefficients.append(body_coefficient([values[f"gate_{name}_{step}"]
                                                      for step in range(len(BODY_VSB))]))
            found["body"][(kind, length)] = coefficients

    for role in MAIN:
        finger = points[role]["finger"]
        if "flicker" in sections:
            check_frequency(f"main.{role}", values[f"flicker_{role}_at_low"], FLICKER_LOW)
            check_frequency(f"main.{role}", values[f"flicker_{role}_at_high"], FLICKER_HIGH)
            found["flicker"][role] = flicker_exponent(values[f"flicker_{role}_low"], values[f"flicker_{role}_high"])
        if "drain" in sections:
            for variant in VARIANTS:
                check_level(f"main.{role}", values[f"level_{role}_{variant}"], points[role]["drain"])
                cap = values[f"cap_{role}_{variant}"]
                if not cap > 0:
                    raise SimulationError(f"main.{role}: drain capacitance {cap:g} F is not positive")
                found["drain_cap"][(role, variant)] = cap / finger
            found["overlap_junction"][role] = abs(values[f"parts_{role}"]) / finger
    return found


def report(found, out=sys.stdout):
    write = lambda text="": print(text, file=out)
    if found["body"]:
        write(f"body coefficient k at tt, W = {BODY_WIDTH:g} um, Vds = {BODY_VDS:g} V, vsb 0 to {BODY_VSB[-1]:g} V, "
              f"phi = {sizing.BODY_PHI:g} V")
        write(f"  {'device':10} {'L (um)':>6}" + "".join(f" {density:>5g} uA/um" for density in BODY_DENSITIES)
              + "  sizing.py")
        for kind, length in body_devices():
            given = dict(sizing.BODY_EFFECT[kind])[length]
            write(f"  {kind:10} {length:6g}" + "".join(f" {value:11.3f}" for value in found["body"][(kind, length)])
                  + f"  {given:9g}")
        write()

    if found["flicker"]:
        write(f"flicker exponent at tt, slope of the 1/f noise from {FLICKER_LOW:g} to {FLICKER_HIGH:g} Hz")
        for role in MAIN:
            part = found["points"][role]["part"]
            write(f"  main.{role:7} {part.kind:10} W/L {found['points'][role]['finger']:g}/{part.l:g}  "
                  f"{found['flicker'][role]:.3f}  sizing.py {sizing.FLICKER_EXPONENT[part.kind]:g}")
        write()

    if found["drain_cap"]:
        write("drain capacitance per um of width at tt, hand operating point, one finger (fF/um)")
        write(f"  {'device':12} {'drain (V)':>9} {'overlap+junction':>16} {f'{DIFFUSION:g} um diffusion':>17} "
              f"{'no drain areas':>14}")
        for role in MAIN:
            write(f"  main.{role:7} {found['points'][role]['drain']:9.3f} "
                  f"{1e15 * found['overlap_junction'][role]:16.3f} "
                  f"{1e15 * found['drain_cap'][(role, 'junction')]:17.3f} "
                  f"{1e15 * found['drain_cap'][(role, 'bare')]:14.3f}")
        areas, bare = node_allowances(found, "junction"), node_allowances(found, "bare")
        for node in NODES:
            write(f"  {node} node, by width: {1e15 * areas[node]:.3f} with drain areas, {1e15 * bare[node]:.3f} "
                  f"without")
        write(f"  sizing.py DRAIN_CAP_PER_UM {1e15 * sizing.DRAIN_CAP_PER_UM:g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=SCRIPT)
    parser.add_argument("--folder", default=str(RUNS), help="run folder")
    parser.add_argument("--only", choices=SECTIONS, action="append", help="measure this section only")
    args = parser.parse_args(argv)
    try:
        found = measure(Path(args.folder), tuple(args.only or SECTIONS))
    except (SimulationError, sizing.SizingError) as error:
        print(f"hand_constants: {error}", file=sys.stderr)
        return 2
    report(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
