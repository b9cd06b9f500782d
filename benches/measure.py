#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

TONE_HZ = 200.0
WINDOW_S = 20e-3  # common period of 50 Hz, 200 Hz and 1 kHz
GRID_POINTS = 20000  # 1 us grid over the window
MAX_STEP_S = 20e-6  # keeps linear interpolation within 0.01 % at 200 Hz

# wrdata prints times with 8 digits, so the end of a run and a step of exactly
# the maximum can read a fraction of a nanosecond off. Both get that much slack.
TIME_SLACK_S = 1e-9


class MeasureError(Exception):
    pass


def read_columns(path, names):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = lines[0].lower().split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (found: {' '.join(header)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields where the header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: unreadable number in '{line.strip()}'") from None
        if not np.all(np.isfinite(row)):
            raise MeasureError(f"{path} line {number}: non-finite value in '{line.strip()}'")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} holds no data")

    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in names}


def last_window(time, settle):
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"time does not increase at sample {index} ({time[index]:.8e} s)")

    start = time[-1] - WINDOW_S
    if start < max(settle, time[0]) - TIME_SLACK_S:
        raise MeasureError(
            f"record from {time[0] * 1e3:.3f} to {time[-1] * 1e3:.3f} ms is too short for a "
            f"{WINDOW_S * 1e3:g} ms window after {settle * 1e3:g} ms of settling"
        )

    inside = (time[1:] > start) & (time[:-1] < time[-1])
    largest = steps[inside].max()
    if largest > MAX_STEP_S + TIME_SLACK_S:
        raise MeasureError(f"time step of {largest * 1e6:.3g} us in the window, more than {MAX_STEP_S * 1e6:g} us")
    return start


def resample(time, signals, start):
    grid = start + np.arange(GRID_POINTS) * (WINDOW_S / GRID_POINTS)
    return grid, [np.interp(grid, time, signal) for signal in signals]


def lock_in(grid, signal, label):
    phasor = 2 * np.mean(signal * np.exp(-2j * np.pi * TONE_HZ * grid))

    # A tone with less than 1 % of the AC power is taken as absent
    if abs(phasor) == 0 or abs(phasor) ** 2 / 2 < 0.01 * np.var(signal):
        raise MeasureError(f"no {TONE_HZ:g} Hz tone in {label}")
    return phasor


def measure_tran(folder, settle):
    columns = read_columns(Path(folder) / "tran.dat", ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)"])
    time = columns["time"]
    start = last_window(time, settle)

    signals = [columns["v(inp)"] - columns["v(inn)"], columns["v(outp)"] - columns["v(outn)"]]
    grid, (differential_in, differential_out) = resample(time, signals, start)
    ratio = lock_in(grid, differential_out, "v(outp) - v(outn)") / lock_in(grid, differential_in, "v(inp) - v(inn)")
    return [("gain_db", 20 * np.log10(abs(ratio))), ("phase_deg", np.degrees(np.angle(ratio)))]


def measure_swing(folder, settle):
    columns = read_columns(Path(folder) / "swing.dat", ["time", "v(outp)", "v(outn)"])
    time = columns["time"]
    start = last_window(time, settle)

    # Extremes come from the simulator's own points, which the grid can miss
    common = (columns["v(outp)"] + columns["v(outn)"]) / 2
    common = common[time >= start - TIME_SLACK_S]

    grid, (differential,) = resample(time, [columns["v(outp)"] - columns["v(outn)"]], start)
    amplitude = abs(lock_in(grid, differential, "v(outp) - v(outn)"))
    return [("vocm_mv", common.min() * 1e3), ("vocm_mv", common.max() * 1e3), ("swing_mv", amplitude * 1e3)]


MODES = {"tran": measure_tran, "swing": measure_swing}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures from the tran and swing transients in $SIGNOFF_DIR.")
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--settle-ms", type=float, default=5.0, help="time before the window (default 5 ms)")
    arguments = parser.parse_args(argv)

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        figures = MODES[arguments.mode](folder, arguments.settle_ms * 1e-3)
        for name, value in figures:
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"measure.py {arguments.mode}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
