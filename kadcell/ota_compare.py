"""The hand record and the optimised record side by side: hand-equation figures and ota_step and ota_ac at
three corners."""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kadcell import ngspice
from kadcell import ota_step_run as runs
from kadcell.ota import RecordError, read_record

ROOT = Path(__file__).resolve().parents[1]
RECORDS = {"hand": "design/ota_start.json", "optimised": "design/ota.json"}
TABLE = "doc/ota_compare.inc"
RUNS = "build/runs/compare"
CORNERS = ("tt", "ss_cold", "ff_hot")
COMMAND = "make ota-compare (python3 -m kadcell.ota_compare)"

# label, unit, figure of the record's hand equations, simulated figure (bench, name or names, pick)
ROWS = [
    ("OTA noise with kT/C", "uV", ("noise_uv", "total_uv"), ("ota_step", ("noise_total_uv",), max)),
    ("full-step settling, 0.1 %", "ns", None, ("ota_step", ("full_settle_ns",), max)),
    ("small-step settling, 0.1 %", "ns", None, ("ota_step", ("small_settle_ns",), max)),
    ("closed-loop time constant", "ns", ("tau_ns",), None),
    ("DC gain at vocm", "dB", ("dc_gain_db",), ("ota_ac", ("dc_gain_vocm_db",), min)),
    ("DC gain at +-0.365 V a side", "dB", None, ("ota_ac", ("dc_gain_high_db", "dc_gain_low_db"), min)),
    ("PMOS-cascode booster unity gain", "MHz", ("booster_hz", "pbooster"), ("ota_ac", ("pbooster_hz",), min)),
    ("NMOS-cascode booster unity gain", "MHz", ("booster_hz", "nbooster"), ("ota_ac", ("nbooster_hz",), min)),
    ("core current", "mA", None, ("ota_step", ("core_ma",), max)),
]
SCALE = {"MHz": 1e-6}


class CompareError(RuntimeError):
    pass


def hand_figure(record, corner, keys, unit):
    value = record.get("figures", {}).get(corner)
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise CompareError(f"the record has no figure {'.'.join(keys)} at {corner}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CompareError(f"the record's {'.'.join(keys)} at {corner} is not a number")
    return value * SCALE.get(unit, 1)


def simulated_figure(found, corner, spec, unit):
    bench, names, pick = spec
    figures = found.get((bench, corner))
    if figures is None:
        raise CompareError(f"no {bench} run at {corner}")
    values = []
    for name in names:
        if name not in figures:
            raise CompareError(f"{bench} at {corner} printed no {name}")
        values += figures[name]
    return pick(values) * SCALE.get(unit, 1)


def simulate(record, base, corners, jobs):
    """ota_step and ota_ac of one record at every corner, each run in its own folder."""
    work = [(bench, corner) for bench in ("ota_step", "ota_ac") for corner in corners]

    def one(item):
        bench, corner = item
        figures, reason = runs.attempt(bench, record, corner, Path(base) / bench / corner["name"], True)
        if reason:
            raise CompareError(f"{bench} at {corner['name']} on {record}: {reason}")
        return (bench, corner["name"]), figures

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, work))


def table(records, found, corners=CORNERS):
    lines = [f".. written by {COMMAND}", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - Corner"]
    for name in records:
        lines += [f"     - {name.capitalize()} record, hand equations", f"     - {name.capitalize()} record, simulated"]
    for label, unit, hand_keys, spec in ROWS:
        for corner in corners:
            lines += [f"   * - {label} ({unit})", f"     - {corner}"]
            for name, record in records.items():
                hand = f"{hand_figure(record, corner, hand_keys, unit):.4g}" if hand_keys else ""
                simulated = f"{simulated_figure(found[name], corner, spec, unit):.4g}" if spec else ""
                lines += [f"     - {hand}".rstrip(), f"     - {simulated}".rstrip()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kadcell.ota_compare",
                                     description="the hand and optimised OTA records side by side at three corners")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--folder", default=RUNS)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be positive")
    absolute = lambda name: Path(name) if Path(name).is_absolute() else ROOT / name
    try:
        corners = ngspice.pick(list(CORNERS))
        records, found = {}, {}
        for name, path in RECORDS.items():
            read_record(absolute(path))
            records[name] = json.loads(absolute(path).read_text())
        for name, path in RECORDS.items():
            found[name] = simulate(absolute(path), absolute(args.folder) / name, corners, args.jobs)
        text = table(records, found)
    except (CompareError, RecordError, ngspice.SimulationError) as error:
        print(f"ota_compare: {error}", file=sys.stderr)
        return 2
    absolute(args.table).write_text(text)
    print(f"wrote {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
