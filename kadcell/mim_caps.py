"""Capacitances of a MiM array, measured with ngspice on its extracted netlist.

Every port is held by a 0 V source. One port at a time gets 1 V of AC, and the
imaginary part of each source's current at 1 MHz gives the capacitance between
the driven port and that port, or the whole capacitance of the driven port.

    python3 -m kadcell.mim_caps CELL [--csv PATH]
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from kadcell import catalog

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 1e6
CORNER = "tt"
MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
AREA_CAP = 2e-15
WIDTH_GROWTH = 0.15
LINE = re.compile(r"^cap (\S+) (\S+) = (\S+)$")
SYMMETRY = 0.005


class MeasureError(RuntimeError):
    pass


def hand_unit(w, l):
    """Unit capacitance of cap_mim_m3_1 from the kit's model at tt, in F."""
    return AREA_CAP * (w + WIDTH_GROWTH) * (l + WIDTH_GROWTH)


def extracted_ports(netlist, cell):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MeasureError(f"no extracted netlist at {netlist}; "
                           f"run signoff extract signoff/frontend.toml {cell}")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise MeasureError(f"{netlist} holds no subcircuit {cell}")


def deck(cell, ports, netlist):
    names = " ".join(ports)
    lines = [f"* {cell}: capacitances between ports and to ground at {CORNER}, "
             f"written by python3 -m kadcell.mim_caps {cell}",
             f".lib {MODELS} {CORNER}",
             f".include {netlist}",
             f"Xarray {names} {cell}"]
    lines += [f"V{port} {port} 0 dc 0 ac 0" for port in ports]
    lines += [".control",
              "set num_threads=1",
              f"let w = 2*pi*{FREQUENCY:g}",
              f"foreach drive {names}",
              "  alter @v{$drive}[acmag] = 1",
              f"  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"  foreach port {names}",
              "    let c = imag(v{$port}#branch)/w",
              '    echo "cap $drive $port = $&c"',
              "  end",
              "  alter @v{$drive}[acmag] = 0",
              "end",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def run(text, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "mim_cap.sp"
    path.write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", str(path.resolve())], cwd=ROOT, env=env,
                                capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise MeasureError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    (folder / "mim_cap.log").write_text(output)
    problems = [line for line in output.splitlines()
                if re.search(r"\berror\b", line, re.IGNORECASE) or "could not find" in line.lower()]
    if result.returncode or problems:
        detail = "; ".join(problems[:3]) or f"exit {result.returncode}"
        raise MeasureError(f"ngspice failed ({detail}), see {folder / 'mim_cap.log'}")
    return output


def parse(output, ports):
    """Capacitance matrix in F: [drive, port] between two ports, [port, port] the total of a port."""
    found = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        drive, port, value = match.groups()
        if drive not in ports or port not in ports:
            raise MeasureError(f"ngspice printed a capacitance for an unknown port: {line.strip()}")
        if (drive, port) in found:
            raise MeasureError(f"ngspice printed {drive} to {port} twice")
        try:
            farad = float(value)
        except ValueError:
            raise MeasureError(f"cannot read {value!r} in {line.strip()!r}") from None
        # a source's current flows out of the driven port and into every other one
        found[(drive, port)] = -farad if drive == port else farad
    missing = [f"{drive}-{port}" for drive in ports for port in ports if (drive, port) not in found]
    if missing:
        raise MeasureError(f"ngspice printed no capacitance for {len(missing)} pairs, first {missing[0]}")
    for drive in ports:
        for port in ports:
            if drive < port:
                one, other = found[(drive, port)], found[(port, drive)]
                if abs(one - other) > SYMMETRY * max(abs(one), abs(other), 1e-18):
                    raise MeasureError(f"{drive} to {port} reads {one:.4g} F one way and "
                                       f"{other:.4g} F the other")
    return found


def table(capmap, matrix, ports):
    """Rows (quantity, net, to, units, farad) of the groups, the top-plate couplings and the grounds."""
    rows = []
    for token, group in capmap.groups.items():
        units = sum(row.count(token) for row in capmap.rows)
        rows.append(("group", group.bottom, group.top, units, matrix[(group.bottom, group.top)]))
    tops = capmap.top_nets()
    for top in tops:
        for port in ports:
            own = any(g.top == top and g.bottom == port for g in capmap.groups.values())
            if port != top and port != capmap.dummy_net and not own:
                rows.append(("coupling", top, port, "", matrix[(top, port)]))
    for port in ports:
        if port == capmap.dummy_net:
            continue
        # the dummy net is ground in the stage, so it counts with the substrate
        others = sum(matrix[(port, other)] for other in ports if other not in (port, capmap.dummy_net))
        rows.append(("ground", port, "", "", matrix[(port, port)] - others))
    return rows


def write_csv(rows, path, origin):
    lines = [f"# {origin}", "quantity,net,to,units,femtofarad"]
    for quantity, net, to, units, farad in rows:
        lines.append(f"{quantity},{net},{to},{units},{farad * 1e15:.2f}")
    Path(path).write_text("\n".join(lines) + "\n")


def measure(cell, netlist=None, folder=None):
    array = catalog.find(cell)
    if not hasattr(array, "capmap"):
        raise MeasureError(f"{cell} is not a MiM array")
    netlist = Path(netlist) if netlist else Path("build") / "extracted" / f"{cell}.spice"
    folder = Path(folder) if folder else ROOT / "build" / "mim_cap" / cell
    absolute = netlist if netlist.is_absolute() else ROOT / netlist
    ports = extracted_ports(absolute, cell)
    capmap = array.capmap()
    wanted = capmap.top_nets() + capmap.bottom_nets() + [capmap.dummy_net]
    if sorted(ports) != sorted(wanted):
        raise MeasureError(f"the extracted {cell} has ports {' '.join(ports)}, "
                           f"the map names {' '.join(wanted)}")
    output = run(deck(cell, ports, netlist.as_posix()), folder)
    matrix = parse(output, ports)
    return array, capmap, table(capmap, matrix, ports)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kadcell.mim_caps")
    parser.add_argument("cell", nargs="?", default="mim_array")
    parser.add_argument("--netlist", help="extracted netlist (default build/extracted/CELL.spice)")
    parser.add_argument("--csv", help="write the table here")
    parser.add_argument("--deck", help="only write the deck to this file")
    args = parser.parse_args(argv)

    try:
        if args.deck:
            netlist = args.netlist or f"build/extracted/{args.cell}.spice"
            array = catalog.find(args.cell)
            capmap = array.capmap()
            ports = capmap.top_nets() + capmap.bottom_nets() + [capmap.dummy_net]
            Path(args.deck).write_text(deck(args.cell, ports, netlist))
            return 0
        array, capmap, rows = measure(args.cell, args.netlist)
    except (MeasureError, KeyError) as error:
        print(f"mim_caps: error: {error.args[0]}", file=sys.stderr)
        return 2

    hand = hand_unit(array.unit, array.unit)
    units = sum(row[3] for row in rows if row[0] == "group")
    measured = sum(row[4] for row in rows if row[0] == "group") / units
    print(f"{'quantity':<9} {'net':<6} {'to':<6} {'units':>5} {'fF':>9}")
    for quantity, net, to, count, farad in rows:
        print(f"{quantity:<9} {net:<6} {to:<6} {count!s:>5} {farad * 1e15:>9.2f}")
    print(f"unit: {measured * 1e15:.2f} fF measured over {units} units, "
          f"{hand * 1e15:.2f} fF from the model ({measured / hand:.3f} of it)")
    if args.csv:
        origin = (f"written by python3 -m kadcell.mim_caps {args.cell} --csv {args.csv}, at {CORNER}, "
                  f"on the netlist from signoff extract signoff/frontend.toml {args.cell}")
        write_csv(rows, args.csv, origin)
    return 0


if __name__ == "__main__":
    sys.exit(main())
