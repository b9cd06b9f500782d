#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_scalars  # noqa: E402

# How the worst sample of each figure is chosen
WORST = {
    "psrr_db": ("lowest", None),
    "vdd_atten_1mhz_db": ("lowest", None),
    "cmrr_db": ("lowest", None),
    "vocm_mismatch_mv": ("farthest", 600.0),
    "vout_offset_mv": ("farthest", 0.0),
}


class SummaryError(Exception):
    pass


def read_figures(log, names):
    try:
        return read_scalars(Path(log).read_text(), names, log)
    except OSError as error:
        raise SummaryError(f"cannot read {log}: {error.strerror}") from None
    except MeasureError as error:
        raise SummaryError(str(error)) from None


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
