"""Reader of the device tables of nfet_01v8 and pfet_01v8 (design/device_table.csv)."""

import csv
import math
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "design" / "device_table.csv"
DEVICES = ("nfet_01v8", "pfet_01v8")
COLUMNS = ("corner", "device", "l_um", "w_um", "vds_v", "current_density_ua_per_um", "id_a", "vgs_v", "vth_v",
           "vdsat_v", "gm_s", "gds_s", "gm_id", "gm_gds", "cgg_f", "ft_hz", "gamma", "flicker_v2_per_hz_1k",
           "flicker_v2_um2_per_hz_1k")
FIGURES = COLUMNS[2:]
DENSITY = "current_density_ua_per_um"

# densities and lengths are matched to the printed values, which carry six digits
MATCH = 1e-6


class TableError(ValueError):
    pass


@dataclass
class Table:
    path: Path
    curves: dict = field(default_factory=dict)

    def corners(self):
        return sorted({corner for corner, _, _ in self.curves})

    def lengths(self, device, corner):
        return sorted(length for c, d, length in self.curves if (c, d) == (corner, device))


def load(path=None):
    path = Path(path) if path is not None else TABLE
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"cannot read the device table {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise TableError(f"cannot read the device table {path}: not a text file") from None
    lines = text.splitlines()
    if not lines or not lines[0].startswith("#"):
        raise TableError(f"{path}: the first line must be the comment that names the generating command")
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header is None or tuple(header) != COLUMNS:
        raise TableError(f"{path}: line 2 is not the header {','.join(COLUMNS)}")

    table = Table(path)
    for number, fields in enumerate(reader, start=3):
        if not fields:
            raise TableError(f"{path}: line {number} is empty")
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}: line {number} has {len(fields)} fields, the header {len(COLUMNS)}")
        corner, device = fields[0], fields[1]
        if device not in DEVICES:
            raise TableError(f"{path}: line {number}: unknown device {device!r}")
        if not corner:
            raise TableError(f"{path}: line {number}: no corner")
        row = {"corner": corner, "device": device}
        for name, value in zip(FIGURES, fields[2:]):
            try:
                number_value = float(value)
            except ValueError:
                raise TableError(f"{path}: line {number}: {name} is {value!r}, not a number") from None
            if not math.isfinite(number_value) or number_value <= 0:
                raise TableError(f"{path}: line {number}: {name} is {value}, not a positive number")
            row[name] = number_value
        curve = table.curves.setdefault((corner, device, row["l_um"]), [])
        if curve and row[DENSITY] <= curve[-1][DENSITY] * (1 + MATCH):
            raise TableError(f"{path}: line {number}: current density {row[DENSITY]:g} does not rise "
                             f"along {device} L = {row['l_um']:g} um at {corner}")
        curve.append(row)

    if not table.curves:
        raise TableError(f"{path} holds no point")
    for (corner, device, length), curve in table.curves.items():
        if len(curve) < 2:
            raise TableError(f"{path}: {device} L = {length:g} um at {corner} has a single point")
    return table


def lookup(table, device, corner, l_um, current_density):
    """Figures of one device at a current density in uA/um, interpolated on log-log axes."""
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r} (devices: {', '.join(DEVICES)})")
    corners = table.corners()
    if corner not in corners:
        raise TableError(f"unknown corner {corner!r} (corners in {table.path.name}: {', '.join(corners)})")
    lengths = table.lengths(device, corner)
    if not lengths:
        raise TableError(f"{table.path.name} holds no {device} at {corner}")
    length = next((value for value in lengths if abs(value - l_um) <= MATCH * value), None)
    if length is None:
        swept = ", ".join(f"{value:g}" for value in lengths)
        raise TableError(f"{device} at {corner}: L = {l_um:g} um was not swept (L in um: {swept})")
    curve = table.curves[(corner, device, length)]

    low, high = curve[0][DENSITY], curve[-1][DENSITY]
    if not low * (1 - MATCH) <= current_density <= high * (1 + MATCH):
        raise TableError(f"{device} L = {length:g} um at {corner}: {current_density:g} uA/um lies outside "
                         f"the swept range {low:g} to {high:g} uA/um")
    index = 1
    while index < len(curve) - 1 and curve[index][DENSITY] < current_density:
        index += 1
    below, above = curve[index - 1], curve[index]
    fraction = math.log(current_density / below[DENSITY]) / math.log(above[DENSITY] / below[DENSITY])
    fraction = min(max(fraction, 0.0), 1.0)

    figures = {"corner": corner, "device": device}
    for name in FIGURES:
        figures[name] = math.exp((1 - fraction) * math.log(below[name]) + fraction * math.log(above[name]))
    figures[DENSITY] = current_density
    figures["l_um"] = length
    return figures
