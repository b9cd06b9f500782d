#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

# How the worst sample of each figure is chosen
WORST = {
    "psrr_db": ("lowest", None),
    "vdd_atten_1mhz_db": ("lowest", None),
    "cmrr_db": ("lowest", None),
    "vocm_mismatch_mv": ("farthest", 600.0),
    "vout_offset_mv": ("farthest", 0.0),
}

FIGURE_LINE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")


class SummaryError(Exception):
    pass


def read_figures(log, names):
    found = {}
    try:
        lines = Path(log).read_text().splitlines()
    except OSError as error:
        raise SummaryError(f"cannot read {log}: {error.strerror}") from None
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SummaryError(f"{log}: unreadable {name} '{text}'") from None
        if not np.isfinite(value):
            raise SummaryError(f"{log}: {name} is not finite")
        if name in found:
            raise SummaryError(f"{log}: {name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SummaryError(f"{log}: no {', '.join(missing)}")
    return found


def collect(folder, names, samples):
    logs = sorted(Path(folder).glob("*_sample_*/run.log"))
    if len(logs) != samples:
        raise SummaryError(f"{folder} holds {len(logs)} sample logs, expected {samples}")
    table = [read_figures(log, names) for log in logs]
    return {name: np.array([row[name] for row in table]) for name in names}


def worst(name, values):
    rule, centre = WORST[name]
    if rule == "lowest":
        return values.min()
    return values[np.argmax(np.abs(values - centre))]


def summarise(columns):
    rows = []
    for name, values in columns.items():
        rows.append((name, worst(name, values), values.mean(), values.std(ddof=1), values.min(), values.max()))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst, mean and sigma of figures over the mismatch samples of one bench.")
    parser.add_argument("folder", help="the bench's folder of sample runs, e.g. build/signoff/mismatch/spec/reject")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--figures", nargs="+", default=list(WORST), choices=sorted(WORST))
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("--samples must be at least 2 for a sigma")

    try:
        rows = summarise(collect(arguments.folder, arguments.figures, arguments.samples))
    except SummaryError as error:
        print(f"mismatch.py: {error}", file=sys.stderr)
        return 1

    print(f"| figure | worst | mean | sigma | lowest | highest |")
    print("|---|---|---|---|---|---|")
    for name, *values in rows:
        print(f"| {name} | " + " | ".join(f"{value:.4g}" for value in values) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
