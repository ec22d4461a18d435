"""Running ngspice decks of the project and reading the figures they print."""

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "frontend.limits.toml"
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
# file-name stems of the resistor and capacitor corners in the combined library
PARTS = {"typ": ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a name may hold spaces but no equals sign
FIGURE = re.compile(rf"^([^=\s](?:[^=]*[^=\s])?)\s*=\s*({NUMBER})\s*$")
ERRORS = re.compile(r"^\s*(error|fatal)\b|\berror:|could not find|unknown subckt|singular matrix|"
                    r"timestep too small|no convergence|failed|not available|no such vector", re.IGNORECASE)
# ngspice tries the next method after these and reports an error if every one fails
FALLBACKS = re.compile(r"^\s*warning: ((dynamic |true )?gmin|source) stepping failed\s*$", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def corners(path=LIMITS):
    """The locked corners by name: process, vdd and temperature."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"cannot read the corners from {path}: {error}") from None
    found = {}
    for entry in data.get("corner", []):
        try:
            found[entry["name"]] = {"name": entry["name"], "process": entry["process"],
                                    "vdd": float(entry["vdd"]), "temp": float(entry["temp"])}
        except (KeyError, TypeError, ValueError) as error:
            raise SimulationError(f"corner entry {entry!r} in {path} is incomplete: {error}") from None
    if not found:
        raise SimulationError(f"{path} names no corner")
    return found


def pick(names, path=LIMITS):
    table = corners(path)
    unknown = [name for name in names if name not in table]
    if unknown:
        raise SimulationError(f"unknown corner {unknown[0]} (corners: {', '.join(table)})")
    return [table[name] for name in names]


def corner_parts(name, path=LIMITS):
    """The resistor and capacitor corners (typ, low or high) that a locked corner names."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"cannot read the corners from {path}: {error}") from None
    for entry in data.get("corner", []):
        if entry.get("name") == name:
            parts = {part: entry.get(part, "typ") for part in ("res", "cap")}
            unknown = [value for value in parts.values() if value not in PARTS]
            if unknown:
                raise SimulationError(f"corner {name} in {path} names an unknown part corner {unknown[0]!r}")
            return parts
    raise SimulationError(f"unknown corner {name}")


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise SimulationError(f"no model library at {path}")
    return path


def model_header(process, res="typ", cap="typ", library=None):
    """The library section of a process corner written out, each include with its full path, and its
    resistor and capacitor files swapped for the corners named."""
    library = Path(library) if library else model_library()
    if res not in PARTS or cap not in PARTS:
        raise SimulationError(f"unknown resistor or capacitor corner {res}/{cap}")
    # the kit has rescap files for typical/typical and for low and high in every pairing, nothing else
    if (res == "typ") != (cap == "typ"):
        raise SimulationError(f"the kit has no models for res {res} with cap {cap}")
    try:
        text = library.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the model library {library}: {error.strerror or error}") from None
    section = re.search(rf"^\.lib {re.escape(process)}\s*$(.*?)^\.endl", text, re.S | re.M)
    if not section:
        raise SimulationError(f"{library} has no section {process}")
    swaps = {"parameters_res_nom": f"parameters_res_{PARTS[res][0]}",
             "parameters_cap_nom": f"parameters_cap_{PARTS[cap][0]}",
             "res_typical__cap_typical": f"res_{PARTS[res][1]}__cap_{PARTS[cap][1]}"}
    lines = []
    for line in section[1].splitlines():
        if line.startswith(".include "):
            name = line.split()[1]
            for old, new in swaps.items():
                name = name.replace(old, new)
            path = library.parent / name
            if not path.is_file():
                raise SimulationError(f"the {process} section of {library} needs {path}, which does not exist")
            lines.append(f".include {path}")
        elif line.startswith(".param"):
            lines.append(line)
    if not any(line.startswith(".include") for line in lines):
        raise SimulationError(f"the {process} section of {library} includes no model")
    return "\n".join(lines)


def run(text, folder, name="deck", allowed=FALLBACKS, init=()):
    """Run one deck in batch on one thread in its own folder and return what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *init]) + "\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the PATH") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {folder / (name + '.log')}")
    check(output, allowed)
    return output


def check(output, allowed=FALLBACKS):
    """Refuse an output in which ngspice reports an error, other than the warnings that allowed matches."""
    problems = [line.strip() for line in output.splitlines() if ERRORS.search(line) and not allowed.match(line)]
    if problems:
        raise SimulationError(f"ngspice reported: {problems[0]}")


def figures(output, names):
    """Every named figure printed as 'name = number' exactly once, finite."""
    wanted = {name.lower() for name in names}
    values = {}
    for line in output.splitlines():
        text = line.strip()
        match = FIGURE.match(text)
        key = (match.group(1) if match else text.split("=")[0].strip()).lower()
        if key not in wanted or "=" not in text:
            continue
        if not match:
            raise SimulationError(f"garbled figure: {text!r}")
        if key in values:
            raise SimulationError(f"{key} printed twice")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise SimulationError(f"{key} is {value}")
        values[key] = value
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise SimulationError(f"{len(missing)} figures missing, first {missing[0]}")
    return values


def read(output, names, allowed=FALLBACKS):
    check(output, allowed)
    return figures(output, names)


def bench_text(path, root=ROOT):
    """A testbench with every '.include $ROOT/...' line replaced by the file it names, as signoff reads it."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the testbench {path}: {error.strerror or error}") from None
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            included = Path(root) / words[1][len("$ROOT/"):]
            try:
                lines.append(included.read_text().rstrip("\n"))
            except OSError as error:
                raise SimulationError(f"{path.name} includes {words[1]}, which cannot be read: "
                                      f"{error.strerror or error}") from None
        else:
            lines.append(line)
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def subckt_ports(netlist, cell):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimulationError(f"no netlist at {netlist}; run signoff extract signoff/frontend.toml {cell}")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise SimulationError(f"{netlist} holds no subcircuit {cell}")
