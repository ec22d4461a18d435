"""Write the Magic Tcl and SPICE views of every cell and run Magic on them."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kadcell import catalog

DONE = "kadcell: layout written"


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise SystemExit(f"no Magic start-up file at {path}")
    return path


def script(cell, out):
    layout = cell.layout()
    gds = (out / "gds" / f"{cell.name}.gds").resolve()
    return "\n".join([
        "drc off",
        f"load {cell.name} -silent",
        "select top cell",
        "erase *",
        layout.tcl(),
        f"save {cell.name}",
        f"gds write {gds}",
        f'puts "{DONE}"',
        "quit -noprompt",
        "",
    ])


def drawn(cell):
    return callable(getattr(cell, "layout", None))


def write_views(cell, out, netlists):
    spice = netlists / f"{cell.name}.spice"
    spice.write_text(cell.schematic().text("kadcell.build from kadcell/catalog.py"))
    if not drawn(cell):
        return None
    tcl = out / "tcl" / f"{cell.name}.tcl"
    tcl.write_text(script(cell, out))
    return tcl


def run_magic(cell, out, rcfile):
    tcl = (out / "tcl" / f"{cell.name}.tcl").resolve()
    gds = out / "gds" / f"{cell.name}.gds"
    gds.unlink(missing_ok=True)
    log = out / "log" / f"{cell.name}.magic.log"
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tcl)],
        cwd=out / "mag", stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=900)
    log.write_text(result.stdout + result.stderr)
    problems = [line for line in (result.stdout + result.stderr).splitlines()
                if line.lower().startswith("error") or "unknown layer" in line.lower()]
    if result.returncode or DONE not in result.stdout or problems or not gds.is_file():
        detail = "; ".join(problems[:5]) or f"exit {result.returncode}"
        return f"{cell.name}: Magic failed ({detail}), see {log}"
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kadcell.build")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    parser.add_argument("--out", default="build", help="folder for tcl/, mag/, gds/ and log/")
    parser.add_argument("--netlists", default="netlists", help="folder for the SPICE schematics")
    parser.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1))
    args = parser.parse_args(argv)

    try:
        cells = [catalog.find(name) for name in args.cells] if args.cells else list(catalog.CELLS)
    except KeyError as error:
        raise SystemExit(error.args[0]) from None
    out = Path(args.out)
    netlists = Path(args.netlists)
    for folder in ("tcl", "mag", "gds", "log"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    netlists.mkdir(parents=True, exist_ok=True)

    rcfile = magicrc()
    failures, layouts = [], []
    for cell in cells:
        try:
            if write_views(cell, out, netlists):
                layouts.append(cell)
        except ValueError as error:
            failures.append(f"{cell.name}: {error}")
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        failures += [f for f in pool.map(lambda cell: run_magic(cell, out, rcfile), layouts) if f]
    for failure in failures:
        print(failure, file=sys.stderr)
    if failures:
        return 1
    print(f"built {len(cells)} cells: {', '.join(cell.name for cell in cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
