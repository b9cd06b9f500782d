#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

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
# 200 points a period of the tone; a cubic spline keeps the 10th harmonic within 0.01 % between them
LOW_MAX_STEP_S = 1e-3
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

# RESTORE
RETURN_BAND_V = 5e-3  # 1 % of the +-0.5 V differential full scale
BEFORE_S = 0.5e-3  # level before an electrode step, averaged up to BEFORE_GAP_S ahead of its edge
BEFORE_GAP_S = 10e-6
RELEASE_BEFORE_S = 50e-6  # the release step is read this long before and RELEASE_AFTER_S after
RELEASE_AFTER_S = 0.5e-3  # the restore falls, once the loop has settled
SUPPLY_ON_V = 1.619  # 1.62 V less 1 mV, since the ss_cold supply ramps to exactly 1.62 V
TONE_PERIOD_S = 1 / TONE_HZ
AMPLIFY_STEP_S = 1e-3  # the one-period windows of the power-up record start this far apart
GAIN_RANGE_DB = (33.5, 34.3)
SUM_RANGE_V = (0.5, 0.7)
RECOVERED_V = 0.65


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


def resample(time, signals, start, window=WINDOW_S, points=GRID_POINTS, smooth=False):
    grid = start + np.arange(points) * (window / points)
    if smooth:
        return grid, [CubicSpline(time, signal)(grid) for signal in signals]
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
        columns["time"], [inp - inn, outp - outn], start, LOW_WINDOW_S, LOW_GRID_POINTS, smooth=True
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


# RESTORE

def crossings(time, signal, level, direction):
    """Times at which the signal passes the level upward (direction 1) or downward (-1)."""
    above = (signal - level) * direction > 0
    index = np.flatnonzero(~above[:-1] & above[1:]) + 1
    fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def logic_edges(time, signal, supply):
    """Rising and falling edges of a logic line at half the supply."""
    return crossings(time, signal - supply / 2, 0.0, 1), crossings(time, signal - supply / 2, 0.0, -1)


def input_edge(time, signal, label):
    before, after = signal[0], signal[-1]
    if abs(after - before) < MIN_STEP_V:
        raise MeasureError(f"no step in {label}")
    return crossings(time, signal, (before + after) / 2, np.sign(after - before))[0]


def value_at(time, signal, when, label):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{label} is not recorded at {when * 1e3:.3f} ms")
    return float(np.interp(when, time, signal))


def return_time(time, signal, edge, level):
    """Time after the edge at which the signal is back within the band of the level for good,
    and whether it was back by the end of the record."""
    after = time >= edge
    outside = np.flatnonzero(after & (np.abs(signal - level) > RETURN_BAND_V))
    if outside.size == 0:
        return 0.0, True
    last = outside[-1]
    if last == len(time) - 1:
        return time[-1] - edge, False
    deviation = np.abs(signal - level)
    fraction = (deviation[last] - RETURN_BAND_V) / (deviation[last] - deviation[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last]) - edge, True


def step_channel(columns, channel):
    time = columns["time"]
    supply = columns["v(vdd)"]
    output = columns[f"v(outp_{channel})"] - columns[f"v(outn_{channel})"]
    edge = input_edge(time, columns[f"v(sigp_{channel})"], f"v(sigp_{channel})")
    if edge - BEFORE_GAP_S - BEFORE_S < time[0]:
        raise MeasureError(f"the {channel} step at {edge * 1e3:.3f} ms leaves no level before it")
    before = (time >= edge - BEFORE_GAP_S - BEFORE_S) & (time <= edge - BEFORE_GAP_S)
    level = np.mean(output[before])

    sat_rising, sat_falling = logic_edges(time, columns[f"v(sat_{channel})"], supply)
    # sat may rise while the 10 us edge is still under way
    sat_rising = sat_rising[sat_rising >= edge - BEFORE_GAP_S]
    if sat_rising.size == 0:
        raise MeasureError(f"sat_{channel} does not rise after the step")
    restore_rising, restore_falling = logic_edges(time, columns[f"v(restore_{channel})"], supply)
    restore_rising = restore_rising[restore_rising >= edge - BEFORE_GAP_S]
    if restore_rising.size:
        restore_falling = restore_falling[restore_falling > restore_rising[0]]
    if restore_rising.size == 0 or restore_falling.size == 0:
        raise MeasureError(f"restore_{channel} has no pulse")
    start, stop = restore_rising[0], restore_falling[0]

    # The output sits near its old level while the restore holds it, and the channel does not
    # amplify until the last restore after the step has ended, so the return counts to that release
    settled, returned = return_time(time, output, edge, level)
    if restore_rising[-1] > restore_falling[-1]:
        settled, returned = time[-1] - edge, False
    else:
        settled = max(settled, restore_falling[-1] - edge)
    label = f"v(outp_{channel}) - v(outn_{channel})"
    release = value_at(time, output, stop + RELEASE_AFTER_S, label) - value_at(time, output, stop - RELEASE_BEFORE_S, label)
    figures = [
        ("t_return_ms", settled * 1e3),
        ("returned", int(returned)),
        ("release_mv", abs(release) * 1e3),
        ("sat_rise_ms", (sat_rising[0] - edge) * 1e3),
        ("restore_delay_ms", (start - sat_rising[0]) * 1e3),
        ("restore_length_ms", (stop - start) * 1e3),
    ]
    sat_falling = sat_falling[sat_falling > sat_rising[0]]
    if sat_falling.size:
        figures.append(("sat_fall_ms", (sat_falling[-1] - edge) * 1e3))
    return figures


def measure_restore_step(folder):
    names = ["v(vdd)"] + [f"v({node}_{channel})" for channel in ["up", "down"]
                          for node in ["sigp", "outp", "outn", "sat", "restore"]]
    columns = read_columns(Path(folder) / "restore_step.dat", ["time", *names])
    check_increasing(columns["time"])
    return step_channel(columns, "up") + step_channel(columns, "down")


def powerup_channel(columns, channel):
    time = columns["time"]
    supply = columns[f"v(vdd_{channel})"]
    on = crossings(time, supply, SUPPLY_ON_V, 1)
    if on.size == 0:
        raise MeasureError(f"v(vdd_{channel}) does not reach {SUPPLY_ON_V} V")
    on = on[0]

    differential_in = columns[f"v(inp_{channel})"] - columns[f"v(inn_{channel})"]
    differential_out = columns[f"v(outp_{channel})"] - columns[f"v(outn_{channel})"]
    common = (columns[f"v(x{channel}.xchannel.sump)"] + columns[f"v(x{channel}.xchannel.sumn)"]) / 2

    # One tone period a window, so that the lock-in takes out any level and the CM is an average
    starts = np.arange(on, time[-1] - TONE_PERIOD_S + TIME_SLACK_S, AMPLIFY_STEP_S)
    if starts.size < 2:
        raise MeasureError(f"the {channel} record ends {(time[-1] - on) * 1e3:.3f} ms after the supply is on")
    working = []
    for start in starts:
        grid, (tone_in, tone_out, level) = resample(time, [differential_in, differential_out, common], start,
                                                    TONE_PERIOD_S, 2000)
        (phasor_in,) = harmonics(grid, tone_in, TONE_HZ, [1])
        if abs(phasor_in) < 1e-4:
            raise MeasureError(f"no {TONE_HZ:g} Hz tone at the {channel} inputs after {start * 1e3:.3f} ms")
        (phasor_out,) = harmonics(grid, tone_out, TONE_HZ, [1])
        ratio = phasor_out / phasor_in
        gain = 20 * np.log10(max(abs(ratio), 1e-9))

        # the channel does not invert, so a tone that comes out inverted is no gain
        working.append(ratio.real > 0 and GAIN_RANGE_DB[0] <= gain <= GAIN_RANGE_DB[1]
                       and SUM_RANGE_V[0] <= np.mean(level) <= SUM_RANGE_V[1])

    # the channel amplifies from the end of the first window after which every window works
    failing = np.flatnonzero(~np.array(working))
    amplifying = failing.size == 0 or failing[-1] < len(working) - 1
    first = 0 if failing.size == 0 else failing[-1] + 1
    ready = starts[first] + TONE_PERIOD_S if amplifying else time[-1]

    _, restore_falling = logic_edges(time, columns[f"v(restore_{channel})"], supply)
    restore_falling = restore_falling[restore_falling > on]
    if restore_falling.size == 0:
        raise MeasureError(f"restore_{channel} is not released")
    figures = [
        ("t_amplify_ms", (ready - on) * 1e3),
        ("amplifying", int(amplifying)),
        ("t_release_ms", (restore_falling[0] - on) * 1e3),
        ("vsum_release_mv", value_at(time, common, restore_falling[0], "the summing-node CM") * 1e3),
        ("gain_end_db", gain),
    ]
    sat_rising, sat_falling = logic_edges(time, columns[f"v(sat_{channel})"], supply)
    if sat_rising.size:
        figures.append(("sat_rise_ms", (sat_rising[0] - on) * 1e3))
    if sat_falling.size:
        figures.append(("sat_fall_ms", (sat_falling[-1] - on) * 1e3))
    return figures


def measure_restore_powerup(folder, channel):
    names = [f"v({node}_{channel})" for node in ["vdd", "inp", "inn", "outp", "outn", "sat", "restore"]]
    names += [f"v(x{channel}.xchannel.{node})" for node in ["sump", "sumn"]]
    columns = read_columns(Path(folder) / "restore_powerup.dat", ["time", *names])
    check_increasing(columns["time"])
    return powerup_channel(columns, channel)


def recover_time(time, common):
    """Time from the start after which the summing-node CM stays below RECOVERED_V, and whether
    it does so before the record ends."""
    high = np.flatnonzero(common > RECOVERED_V)
    if high.size == 0:
        raise MeasureError(f"the summing-node CM starts below {RECOVERED_V * 1e3:g} mV")
    last = high[-1]
    if last == len(time) - 1:
        return time[-1] - time[0], False
    fraction = (common[last] - RECOVERED_V) / (common[last] - common[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last]) - time[0], True


def measure_restore_recover(folder):
    names = ["v(vdd)", "v(sat)", "v(restore)", "v(xdut.xchannel.sump)", "v(xdut.xchannel.sumn)"]
    columns = read_columns(Path(folder) / "restore_recover.dat", ["time", *names])
    time = columns["time"]
    check_increasing(time)
    supply = columns["v(vdd)"]
    common = (columns["v(xdut.xchannel.sump)"] + columns["v(xdut.xchannel.sumn)"]) / 2

    settled, recovered = recover_time(time, common)

    restore_rising, restore_falling = logic_edges(time, columns["v(restore)"], supply)
    if restore_rising.size == 0 or restore_falling.size == 0:
        raise MeasureError("restore has no pulse")
    sat_rising, sat_falling = logic_edges(time, columns["v(sat)"], supply)
    sat_rise = 0.0 if columns["v(sat)"][0] > supply[0] / 2 else (sat_rising[0] if sat_rising.size else None)
    if sat_rise is None:
        raise MeasureError("sat does not rise")
    figures = [
        ("t_recover_ms", settled * 1e3),
        ("recovered", int(recovered)),
        ("sat_rise_ms", sat_rise * 1e3),
        ("restore_delay_ms", (restore_rising[0] - sat_rise) * 1e3),
        ("restore_length_ms", (restore_falling[-1] - restore_rising[0]) * 1e3),
        ("t_release_ms", (restore_falling[-1] - time[0]) * 1e3),
        ("vsum_end_mv", common[-1] * 1e3),
    ]
    if sat_falling.size:
        figures.append(("sat_fall_ms", sat_falling[-1] * 1e3))
    return figures


# Mode, measurement and its default settling time, None where it takes none
MODES = {
    "tran": (measure_tran, 5e-3),
    "swing": (measure_swing, 5e-3),
    "lowtone": (measure_lowtone, LOW_SETTLE_S),
    "step": (measure_step, None),
    "restore_step": (measure_restore_step, None),
    "restore_powerup": (lambda folder: measure_restore_powerup(folder, "fast"), None),
    "restore_powerup_slow": (lambda folder: measure_restore_powerup(folder, "slow"), None),
    "restore_recover": (measure_restore_recover, None),
}


def finite(figures):
    for name, value in figures:
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return figures


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {value:.4f}")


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
        figures = finite(measure(folder) if settle is None else measure(folder, settle))
    except MeasureError as error:
        print(f"measure.py {arguments.mode}: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
