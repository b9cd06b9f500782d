#!/usr/bin/env python3
import argparse
import os
import re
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

# LOW TONE
LOW_TONE_HZ = 5.0
# At full swing and hot, the distortion settles with a time constant of some 8 s, far longer
# than the 0.25 s of the small-signal corner. One 40 s run at ff_hot read a THD of 7.3 % after
# 1.2 s, 1.05 % after 20 s and 0.88 % after 40 s, so the window starts at 40 s.
LOW_SETTLE_S = 40.0
LOW_WINDOW_S = 0.4  # two periods
LOW_GRID_POINTS = 40000  # 10 us grid over the window
LOW_MAX_STEP_S = 200e-6
HARMONICS = range(2, 11)

# STEP
STEP_MAX_STEP_S = 0.2e-6
BASELINE_S = 20e-6  # ends BASELINE_GAP_S before the input edge's midpoint
BASELINE_GAP_S = 2e-6
FIT_START_S = 100e-6
FIT_STOP_S = 300e-6
FIT_POINTS = 2000
SETTLE_BAND = 0.01
MIN_STEP_V = 1e-4  # a step under 0.1 mV is taken as absent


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


FIGURE_LINE = re.compile(r"\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*", re.IGNORECASE)


def read_scalars(text, names, source):
    """Values of "name = value" lines (ngspice's echo, or a bench log), each name exactly once."""
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        if name in values:
            raise MeasureError(f"{source}: {name} printed twice")
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"{source}: unreadable {name} '{field}'") from None
        if not np.isfinite(value):
            raise MeasureError(f"{source}: {name} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{source}: no {', '.join(missing)}")
    return values


def check_increasing(time):
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"time does not increase at sample {index} ({time[index]:.8e} s)")


def check_steps(time, start, stop, max_step, where):
    inside = (time[1:] > start) & (time[:-1] < stop)
    largest = np.diff(time)[inside].max()
    if largest > max_step + TIME_SLACK_S:
        raise MeasureError(f"time step of {largest * 1e6:.3g} us {where}, more than {max_step * 1e6:g} us")


def last_window(time, settle, window=WINDOW_S, max_step=MAX_STEP_S):
    check_increasing(time)

    start = time[-1] - window
    if start < max(settle, time[0]) - TIME_SLACK_S:
        raise MeasureError(
            f"record from {time[0] * 1e3:.3f} to {time[-1] * 1e3:.3f} ms is too short for a "
            f"{window * 1e3:g} ms window after {settle * 1e3:g} ms of settling"
        )

    check_steps(time, start, time[-1], max_step, "in the window")
    return start


def resample(time, signals, start, window=WINDOW_S, points=GRID_POINTS):
    grid = start + np.arange(points) * (window / points)
    return grid, [np.interp(grid, time, signal) for signal in signals]


def harmonics(grid, signal, frequency, orders):
    return np.array([2 * np.mean(signal * np.exp(-2j * np.pi * order * frequency * grid)) for order in orders])


def lock_in(grid, signal, label, frequency=TONE_HZ):
    (phasor,) = harmonics(grid, signal, frequency, [1])

    # A tone with less than 1 % of the AC power is taken as absent, and so is one under 1 nV,
    # which is below what the record resolves and can be left by rounding on a flat signal
    if abs(phasor) < 1e-9 or abs(phasor) ** 2 / 2 < 0.01 * np.var(signal):
        raise MeasureError(f"no {frequency:g} Hz tone in {label}")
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


def channel_tone(columns, start, channel):
    inp, inn, outp, outn = (columns[f"v({node}_{channel})"] for node in ["inp", "inn", "outp", "outn"])
    grid, (differential_in, differential_out) = resample(
        columns["time"], [inp - inn, outp - outn], start, LOW_WINDOW_S, LOW_GRID_POINTS
    )
    tone_in = lock_in(grid, differential_in, f"v(inp_{channel}) - v(inn_{channel})", LOW_TONE_HZ)
    tone_out = lock_in(grid, differential_out, f"v(outp_{channel}) - v(outn_{channel})", LOW_TONE_HZ)
    return 20 * np.log10(abs(tone_out / tone_in)), grid, differential_out, tone_out


def measure_lowtone(folder, settle):
    nodes = [f"v({node}_{channel})" for channel in ["full", "small"] for node in ["inp", "inn", "outp", "outn"]]
    columns = read_columns(Path(folder) / "lowtone.dat", ["time", *nodes])
    start = last_window(columns["time"], settle, LOW_WINDOW_S, LOW_MAX_STEP_S)

    gain_small, *_ = channel_tone(columns, start, "small")
    gain_full, grid, output, tone = channel_tone(columns, start, "full")
    distortion = harmonics(grid, output, LOW_TONE_HZ, HARMONICS)
    thd = 100 * np.sqrt(np.sum(abs(distortion) ** 2)) / abs(tone)
    return [
        ("gain_small_db", gain_small),
        ("gain_full_db", gain_full),
        ("gain_delta_db", gain_full - gain_small),
        ("thd_pct", thd),
    ]


def measure_step(folder):
    columns = read_columns(Path(folder) / "step.dat", ["time", "v(sigp)", "v(sign)", "v(outp)", "v(outn)"])
    time = columns["time"]
    check_increasing(time)
    differential_in = columns["v(sigp)"] - columns["v(sign)"]
    differential_out = columns["v(outp)"] - columns["v(outn)"]

    # INPUT EDGE
    before, after = differential_in[0], differential_in[-1]
    if abs(after - before) < MIN_STEP_V:
        raise MeasureError("no step in v(sigp) - v(sign)")
    half = (before + after) / 2
    index = int(np.argmax((differential_in - half) * np.sign(after - before) >= 0))
    fraction = (half - differential_in[index - 1]) / (differential_in[index] - differential_in[index - 1])
    midpoint = time[index - 1] + fraction * (time[index] - time[index - 1])

    baseline_start = midpoint - BASELINE_GAP_S - BASELINE_S
    if baseline_start < time[0] - TIME_SLACK_S or midpoint + FIT_STOP_S > time[-1] + TIME_SLACK_S:
        raise MeasureError(
            f"record from {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us is too short for "
            f"{(BASELINE_GAP_S + BASELINE_S) * 1e6:g} us before the edge at {midpoint * 1e6:.3f} us "
            f"and {FIT_STOP_S * 1e6:g} us after it"
        )
    check_steps(time, midpoint - BASELINE_GAP_S, midpoint + FIT_START_S, STEP_MAX_STEP_S, "after the edge")

    # SETTLED LINE
    # The settled value is a straight line fitted from 100 to 300 us after the edge and extended
    # back to it. That is well after the settling of a 25 kHz loop, and the slope takes out the
    # high-pass droop, which would otherwise read as overshoot when the pseudo-resistors are hot.
    _, (baseline,) = resample(time, [differential_out], baseline_start, BASELINE_S, FIT_POINTS)
    grid, (late,) = resample(time, [differential_out], midpoint + FIT_START_S, FIT_STOP_S - FIT_START_S, FIT_POINTS)
    slope, settled = np.polyfit(grid - midpoint, late, 1)
    step = settled - np.mean(baseline)
    if abs(step) < MIN_STEP_V:
        raise MeasureError("no step in v(outp) - v(outn)")

    # OVERSHOOT AND SETTLING
    after_edge = (time >= midpoint) & (time <= midpoint + FIT_STOP_S)
    since = time[after_edge] - midpoint
    error = (differential_out[after_edge] - settled - slope * since) * np.sign(step)
    overshoot = 100 * max(error.max(), 0.0) / abs(step)

    band = SETTLE_BAND * abs(step)
    outside = np.flatnonzero(abs(error) > band)
    if outside.size == 0:
        settle = 0.0
    else:
        last = outside[-1]
        if since[last] >= FIT_START_S:
            raise MeasureError(
                f"v(outp) - v(outn) is still outside 1 % of its step {FIT_START_S * 1e6:g} us after the edge"
            )
        fraction = (abs(error[last]) - band) / (abs(error[last]) - abs(error[last + 1]))
        settle = since[last] + fraction * (since[last + 1] - since[last])

    return [("overshoot_pct", overshoot), ("settle_us", settle * 1e6), ("step_mv", step * 1e3)]


# Mode, measurement and its default settling time, None where it takes none
MODES = {
    "tran": (measure_tran, 5e-3),
    "swing": (measure_swing, 5e-3),
    "lowtone": (measure_lowtone, LOW_SETTLE_S),
    "step": (measure_step, None),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures from the transient records in $SIGNOFF_DIR.")
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument(
        "--settle-ms", type=float, help="time before the window (default 5 ms, 40 s for lowtone, none for step)"
    )
    arguments = parser.parse_args(argv)

    measure, settle = MODES[arguments.mode]
    if arguments.settle_ms is not None:
        if settle is None:
            parser.error(f"{arguments.mode} takes no --settle-ms")
        settle = arguments.settle_ms * 1e-3

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        figures = measure(folder) if settle is None else measure(folder, settle)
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
