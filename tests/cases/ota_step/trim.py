#!/usr/bin/env python3
"""Copies one ota_step run folder into this case folder, trimmed to a size that can be committed."""

import argparse
import re
import shutil
from pathlib import Path

HERE = Path(__file__).resolve().parent
# every sample of an amplify phase is kept up to this time after its start, and every fourth after it
KEEP_WHOLE = 35e-9
DECIMATE = 4


def trim_wave(text):
    lines = text.splitlines()
    rows = [tuple(float(word) for word in line.split()) for line in lines[1:] if line.strip()]
    high = max(row[2] for row in rows)
    kept, start = [lines[0]], None
    for index, row in enumerate(rows):
        rising = index and rows[index - 1][2] < high / 2 <= row[2]
        if rising:
            start = rows[index - 1][0]
        near_edge = any(abs(rows[other][2] - row[2]) > 0.01 * high
                        for other in (index - 1, index + 1) if 0 <= other < len(rows))
        whole = start is not None and row[2] >= high / 2 and row[0] - start <= KEEP_WHOLE
        if whole or near_edge or rising or index % DECIMATE == 0 or index == len(rows) - 1:
            kept.append(lines[index + 1])
    return "\n".join(kept) + "\n"


def trim_noise(text):
    names = {}
    for line in text.splitlines():
        if line.startswith("onoise_total"):
            names[line.split("=")[0].strip()] = line
    kept = [line for name, line in names.items() if name == "onoise_total" or name.rsplit(".", 1)[0] not in names]
    return "\n".join(kept) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of ota_step (signoff sim leaves one per corner)")
    parser.add_argument("--out", type=Path, default=HERE)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    # the names end in .txt because the project ignores *.log
    for name in ("run", "post"):
        shutil.copyfile(args.run / f"{name}.log", args.out / f"{name}_log.txt")
    (args.out / "ota_step_wave.txt").write_text(trim_wave((args.run / "ota_step_wave.txt").read_text()))
    (args.out / "ota_step_noise.txt").write_text(trim_noise((args.run / "ota_step_noise.txt").read_text()))
    # the run folder's path is no part of the case
    log = args.out / "run_log.txt"
    log.write_text(re.sub(r"/\S*/build/signoff/\S*", "RUN", log.read_text()))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
