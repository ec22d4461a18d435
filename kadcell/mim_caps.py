"""Capacitances of a MiM array, measured with ngspice on its extracted netlist.

Every port is held by a 0 V source. One port at a time gets 1 V of AC, and the
imaginary part of each source's current at 1 MHz gives the capacitance between
the driven port and that port, or the whole capacitance of the driven port.

    python3 -m kadcell.mim_caps CELL [--csv PATH]
"""

import argparse
import sys
from pathlib import Path

from kadcell import catalog, ngspice
from kadcell.ngspice import SimulationError

ROOT = ngspice.ROOT
FREQUENCY = 1e6
CORNER = "tt"
# the committed deck names the library through the variable, so that it runs on any installation of the kit
PORTABLE_LIBRARY = f"$PDK_ROOT/{ngspice.LIBRARY}"
AREA_CAP = 2e-15
WIDTH_GROWTH = 0.15
SYMMETRY = 0.005


def hand_unit(w, l):
    """Unit capacitance of cap_mim_m3_1 from the kit's model at tt, in F."""
    return AREA_CAP * (w + WIDTH_GROWTH) * (l + WIDTH_GROWTH)


def deck(cell, ports, netlist, library=PORTABLE_LIBRARY):
    corner = ngspice.pick([CORNER])[0]
    names = " ".join(ports)
    lines = [f"* {cell}: capacitances between ports and to ground at {CORNER}, "
             f"written by python3 -m kadcell.mim_caps {cell}",
             f".lib {library} {corner['process']}",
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


def name(drive, port):
    return f"cap {drive} {port}"


def parse(output, ports):
    """Capacitance matrix in F: [drive, port] between two ports, [port, port] the total of a port."""
    for line in output.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == "cap" and not {words[1], words[2]} <= set(ports):
            raise SimulationError(f"ngspice printed a capacitance for an unknown port: {line.strip()}")
    values = ngspice.read(output, [name(drive, port) for drive in ports for port in ports])
    found = {}
    for drive in ports:
        for port in ports:
            # a source's current flows out of the driven port and into every other one
            farad = values[name(drive, port).lower()]
            found[(drive, port)] = -farad if drive == port else farad
    for drive in ports:
        for port in ports:
            if drive < port:
                one, other = found[(drive, port)], found[(port, drive)]
                if abs(one - other) > SYMMETRY * max(abs(one), abs(other), 1e-18):
                    raise SimulationError(f"{drive} to {port} reads {one:.4g} F one way and "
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
        raise SimulationError(f"{cell} is not a MiM array")
    netlist = Path(netlist) if netlist else Path("build") / "extracted" / f"{cell}.spice"
    folder = Path(folder) if folder else ROOT / "build" / "mim_cap" / cell
    absolute = netlist if netlist.is_absolute() else ROOT / netlist
    ports = ngspice.subckt_ports(absolute, cell)
    capmap = array.capmap()
    wanted = capmap.top_nets() + capmap.bottom_nets() + [capmap.dummy_net]
    if sorted(ports) != sorted(wanted):
        raise SimulationError(f"the extracted {cell} has ports {' '.join(ports)}, "
                              f"the map names {' '.join(wanted)}")
    output = ngspice.run(deck(cell, ports, absolute.as_posix(), ngspice.model_library()), folder, "mim_cap")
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
    except (SimulationError, KeyError, OSError) as error:
        print(f"mim_caps: error: {error.args[0] if isinstance(error, KeyError) else error}", file=sys.stderr)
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
