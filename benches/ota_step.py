#!/usr/bin/env python3
"""Figures of ota_step from the files that its deck leaves in the run folder."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kadcell import ngspice  # noqa: E402

LOG = "run.log"
WAVE = "ota_step_wave.txt"
NOISE = "ota_step_noise.txt"

SETTLE_BAND = 1e-3
STEPS = ("full_up", "full_down", "small")
HEADER = ["time", "vod", "v(phi2)", "v(vdiff)"]
GROUPS = {
    "main": ("xtail", "xpair_", "xsource_", "xpcascode_", "xncascode_", "xsink_"),
    "pbooster": ("xpb_",),
    "nbooster": ("xnb_",),
}
# the shares must add up, in root-sum-square, to the total that ngspice integrated
SHARE_TOLERANCE = 1e-3

NUMBER = ngspice.NUMBER
# meas lines carry the point or window after the value
MEASURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s+(?:at|from|to)\s*=\s*{NUMBER})*\s*$")
NOISE_LINE = re.compile(rf"^onoise_total(\.\S+)?\s*=\s*({NUMBER})\s*$")


class BenchError(RuntimeError):
    pass


def read_text(folder, name):
    try:
        return (Path(folder) / name).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {name}: {error.strerror or error}") from None


def log_values(text, names):
    """Every named value printed once in the log, by print or by meas."""
    ngspice.check(text)
    values = {}
    for line in text.splitlines():
        key = line.split("=")[0].strip()
        if key not in names:
            continue
        match = MEASURE.match(line)
        if not match:
            raise BenchError(f"garbled line in {LOG}: {line.strip()!r}")
        if key in values:
            raise BenchError(f"{key} printed twice in {LOG}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise BenchError(f"{key} is {value}")
        values[key] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{LOG} lacks {', '.join(missing)}")
    return values


def read_wave(text):
    """Rows of time, differential output, phi2 and differential drive as wrdata writes them, header first."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0].split() != HEADER:
        raise BenchError(f"{WAVE} does not start with the header {' '.join(HEADER)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = tuple(float(word) for word in line.split())
        except ValueError:
            row = ()
        if len(row) != len(HEADER) or not all(math.isfinite(value) for value in row):
            raise BenchError(f"{WAVE} line {number} is garbled: {line.strip()!r}")
        if rows and row[0] < rows[-1][0]:
            raise BenchError(f"{WAVE} line {number} goes back in time")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{WAVE} holds no waveform")
    return rows


def windows(rows):
    """Each amplify phase that opens on a rising edge of phi2, from the foot of that edge to the last
    sample before phi2 falls (or the end of the run)."""
    clock = [row[2] for row in rows]
    low, high = min(clock), max(clock)
    if high - low < 0.5:
        raise BenchError(f"phi2 in {WAVE} never switches")
    middle, margin = (low + high) / 2, 0.01 * (high - low)
    found = []
    index = 1
    while index < len(rows):
        if clock[index - 1] < middle <= clock[index]:
            start = index - 1
            while start > 0 and clock[start] > low + margin:
                start -= 1
            end = index
            while end + 1 < len(rows) and clock[end + 1] >= middle:
                end += 1
            stop = end
            while stop > index and clock[stop] < high - margin:
                stop -= 1
            found.append(rows[start:stop + 1])
            index = end + 1
        index += 1
    return found


def settle_time(times, values, final, band):
    """Time from the first sample until the output last leaves final +- band, interpolated."""
    errors = [abs(value - final) for value in values]
    last = max((index for index, error in enumerate(errors) if error > band), default=None)
    if last is None:
        raise BenchError("the output starts inside its settling band")
    if last == len(errors) - 1:
        return times[-1] - times[0]
    fraction = (errors[last] - band) / (errors[last] - errors[last + 1])
    return times[last] + fraction * (times[last + 1] - times[last]) - times[0]


def step_figures(window, gain):
    """Settling time (ns), overshoot and undershoot of one amplify phase, each against the residue that the
    closed-loop gain makes of the drive's step, so that an offset of the OTA does not scale them."""
    times = [row[0] for row in window]
    values = [row[1] for row in window]
    final = values[-1]
    expected = -gain * (window[-1][3] - window[0][3])
    if not expected:
        raise BenchError(f"the drive does not step in the amplify phase at {times[0] * 1e9:.3f} ns")
    step = final - values[0]
    if abs(step) <= SETTLE_BAND * abs(expected) or final == 0:
        raise BenchError(f"no step in the amplify phase at {times[0] * 1e9:.3f} ns")
    sense = 1 if step > 0 else -1
    size = abs(expected)
    beyond = [sense * (value - final) for value in values]
    reached = next(index for index, excess in enumerate(beyond) if excess >= 0)
    return {
        "final_v": final,
        "expected_v": expected,
        "settle_ns": settle_time(times, values, final, SETTLE_BAND * size) * 1e9,
        "overshoot_pct": max(0.0, max(beyond)) / size * 100,
        "undershoot_pct": max(0.0, -min(beyond[reached:])) / size * 100,
    }


def settling(text, gain):
    found = windows(read_wave(text))
    if len(found) != len(STEPS):
        raise BenchError(f"{WAVE} holds {len(found)} amplify phases after a rising phi2, not {len(STEPS)}")
    steps = dict(zip(STEPS, (step_figures(window, gain) for window in found)))
    if not (steps["full_up"]["final_v"] > 0 > steps["full_down"]["final_v"]):
        raise BenchError("the full steps do not end at opposite ends of the residue")
    if abs(steps["small"]["final_v"]) > 0.5 * min(abs(steps[name]["final_v"]) for name in ("full_up", "full_down")):
        raise BenchError("the small step is not small")
    figures = {}
    for name in STEPS:
        figures[f"{name}_residue_v"] = steps[name]["final_v"]
        figures[f"{name}_settle_ns"] = steps[name]["settle_ns"]
        figures[f"{name}_overshoot_pct"] = steps[name]["overshoot_pct"]
    figures["full_settle_ns"] = max(steps["full_up"]["settle_ns"], steps["full_down"]["settle_ns"])
    figures["small_undershoot_pct"] = steps["small"]["undershoot_pct"]
    figures["residue_error_pct"] = max(difference_error(steps["full_up"], steps[other])
                                       for other in ("full_down", "small"))
    offset = sum(steps[name]["final_v"] - steps[name]["expected_v"] for name in ("full_up", "full_down")) / 2
    figures["residue_offset_mv"] = offset * 1000
    return figures


def difference_error(first, second):
    """Error (%) of the difference of two final residues against the difference that the gain gives. The
    OTA's offset shifts every residue alike and drops out."""
    expected = first["expected_v"] - second["expected_v"]
    return abs(first["final_v"] - second["final_v"] - expected) / abs(expected) * 100


def noise_devices(text):
    """The integrated output noise of each device (V rms), without its separate sources, and the total."""
    values = {}
    for line in text.splitlines():
        if not line.startswith("onoise_total"):
            continue
        match = NOISE_LINE.match(line.strip())
        if not match:
            raise BenchError(f"garbled line in {NOISE}: {line.strip()!r}")
        name = (match.group(1) or "")[1:]
        value = float(match.group(2))
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"{NOISE}: onoise_total {name} is {value}")
        if name in values:
            raise BenchError(f"{NOISE}: onoise_total {name} printed twice")
        values[name] = value
    if "" not in values:
        raise BenchError(f"{NOISE} lacks onoise_total")
    total = values.pop("")
    # a device's separate sources (id, 1overf, rd, ...) hang one level below its own name
    devices = {name: value for name, value in values.items() if name.rsplit(".", 1)[0] not in values}
    if not devices:
        raise BenchError(f"{NOISE} names no device")
    return total, devices


def group_of(device):
    parts = device.split(".")
    if len(parts) > 2 and parts[1] == "xdut":
        for group, prefixes in GROUPS.items():
            if parts[2].startswith(prefixes):
                return group
    return "rest"


def noise(text, gain, ktc_uv):
    total, devices = noise_devices(text)
    squares = dict.fromkeys([*GROUPS, "rest"], 0.0)
    for device, value in devices.items():
        squares[group_of(device)] += value ** 2
    if abs(math.sqrt(sum(squares.values())) - total) > SHARE_TOLERANCE * total:
        raise BenchError(f"the device noise of {NOISE} adds up to {math.sqrt(sum(squares.values())):.4g} V, "
                         f"not the {total:.4g} V of onoise_total")
    if not gain > 0:
        raise BenchError(f"closed-loop gain {gain} is not positive")
    figures = {f"{group}_noise_uv": math.sqrt(square) / gain * 1e6 for group, square in squares.items()}
    figures["ota_noise_uv"] = total / gain * 1e6
    figures["noise_total_uv"] = math.hypot(figures["ota_noise_uv"], ktc_uv)
    return figures


def figures(folder):
    log = log_values(read_text(folder, LOG), ["fold_p_min", "fold_n_min", "cm_high", "cm_low", "core_current",
                                               "closed_loop_gain", "ktc_uv"])
    if not log["closed_loop_gain"] > 0:
        raise BenchError(f"closed-loop gain {log['closed_loop_gain']} is not positive")
    found = settling(read_text(folder, WAVE), log["closed_loop_gain"])
    found["lowest_fold_v"] = min(log["fold_p_min"], log["fold_n_min"])
    found["cm_excursion_mv"] = max(abs(log["cm_high"]), abs(log["cm_low"])) * 1e3
    found["core_ma"] = log["core_current"] * 1e3
    found.update(noise(read_text(folder, NOISE), log["closed_loop_gain"], log["ktc_uv"]))
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ota_step.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        found = figures(folder)
    except (BenchError, ngspice.SimulationError) as error:
        print(f"ota_step.py: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
