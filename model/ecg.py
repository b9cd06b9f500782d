#!/usr/bin/env python3
import argparse
import sys

import numpy as np

# P, Q, R, S and T waves from McSharry, Clifford, Tarassenko and Smith, "A dynamical model
# for generating synthetic electrocardiogram signals", IEEE Trans. Biomed. Eng., 2003, section II
ANGLES = np.array([-np.pi / 3, -np.pi / 12, 0.0, np.pi / 12, np.pi / 2])
HEIGHTS = np.array([1.2, -5.0, 30.0, -7.5, 0.75])
WIDTHS = np.array([0.25, 0.1, 0.1, 0.1, 0.4])

MIN_BPM = 20.0
MAX_BPM = 250.0
STEPS_PER_BEAT = 20
PAIRS_PER_LINE = 6
DIGITS = 12


# ONE BEAT

def wave_offsets(theta):
    # Wrap the offset to within pi as the paper does, so the T wave's tail at the end of a
    # beat is also its value at the start and a beat begins where the last one ended
    offsets = np.asarray(theta)[..., None] - ANGLES
    return (offsets + np.pi) % (2 * np.pi) - np.pi


def beat_shape(theta, widths):
    offsets = wave_offsets(theta)
    return np.sum(HEIGHTS * widths**2 * np.exp(-(offsets**2) / (2 * widths**2)), axis=-1)


def r_peak_angle(widths):
    # Q and S are unequal, so the R peak sits up to a few milliradians off zero
    theta = np.zeros(widths.shape[:-1])
    for _ in range(6):
        offsets = wave_offsets(theta)
        gaussians = HEIGHTS * np.exp(-(offsets**2) / (2 * widths**2))
        slope = -np.sum(gaussians * offsets, axis=-1)
        curvature = -np.sum(gaussians * (1 - offsets**2 / widths**2), axis=-1)
        theta = theta - slope / curvature
    return theta


def scaled_widths(rr):
    bpm = 60.0 / np.asarray(rr, dtype=float)
    return WIDTHS * np.sqrt(bpm / 60.0)[..., None]


# RECORD

def check_bpm(name, bpm):
    if not MIN_BPM <= bpm <= MAX_BPM:
        raise ValueError(f"{name} of {bpm:g} bpm is outside {MIN_BPM:g} to {MAX_BPM:g} bpm")


def beat_times(duration_s, bpm_start=60.0, bpm_stop=120.0):
    if not duration_s > 0:
        raise ValueError(f"duration of {duration_s:g} s is not positive")
    check_bpm("start rate", bpm_start)
    check_bpm("stop rate", bpm_stop)

    # The rate moves linearly with beat number, so take the fewest beats that reach the end
    count = max(1, int(duration_s / (60.0 / min(bpm_start, bpm_stop))))
    while True:
        rr = 60.0 / np.linspace(bpm_start, bpm_stop, count)
        if rr.sum() >= duration_s:
            break
        count += 1

    starts = np.concatenate([[0.0], np.cumsum(rr[:-1])])
    return starts, rr


def ecg(time, beat_starts, rr, amplitude=1e-3):
    time = np.asarray(time, dtype=float)
    beat_starts = np.asarray(beat_starts, dtype=float)
    rr = np.asarray(rr, dtype=float)
    if beat_starts.shape != rr.shape or beat_starts.ndim != 1 or beat_starts.size == 0:
        raise ValueError("beat starts and RR intervals must be two lists of the same length")
    if np.any(rr <= 0):
        raise ValueError("RR intervals must be positive")
    if not amplitude > 0:
        raise ValueError(f"amplitude of {amplitude:g} V is not positive")

    widths = scaled_widths(rr)
    baseline = beat_shape(-np.pi, widths)
    peak = beat_shape(r_peak_angle(widths), widths)
    gain = amplitude / (peak - baseline)

    # Times outside every beat read the baseline
    beat = np.clip(np.searchsorted(beat_starts, time, side="right") - 1, 0, rr.size - 1)
    phase = (time - beat_starts[beat]) / rr[beat]
    inside = (phase >= 0) & (phase <= 1)
    theta = -np.pi + 2 * np.pi * phase
    signal = gain[beat] * (beat_shape(theta, widths[beat]) - baseline[beat])
    return np.where(inside, signal, 0.0)


def record(duration_s, step_s, bpm_start=60.0, bpm_stop=120.0, amplitude=1e-3):
    beat_starts, rr = beat_times(duration_s, bpm_start, bpm_stop)
    longest_step = rr.min() / STEPS_PER_BEAT
    if not 0 < step_s < longest_step:
        raise ValueError(
            f"step of {step_s:g} s must be positive and below {longest_step:g} s, "
            f"1/{STEPS_PER_BEAT} of the shortest RR interval"
        )

    count = int(np.ceil(duration_s / step_s - 1e-6))
    time = np.minimum(np.arange(count + 1) * step_s, duration_s)
    return time, ecg(time, beat_starts, rr, amplitude)


# NGSPICE OUTPUT

def pwl(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size == 0:
        raise ValueError("time and value must be two lists of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("time and value must be finite")

    pairs = [f"{t:.{DIGITS}g} {v:.{DIGITS}g}" for t, v in zip(time, value)]

    # Check the printed times, since rounding can merge two close points
    printed = np.array([float(pair.split()[0]) for pair in pairs])
    steps = np.diff(printed)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"time does not increase at point {index} ({time[index]:.{DIGITS}g} s)")

    lines = [" ".join(pairs[i : i + PAIRS_PER_LINE]) for i in range(0, len(pairs), PAIRS_PER_LINE)]
    return "\n+ ".join(lines)


def source_line(name, plus, minus, time, value):
    if not name[:1].lower() == "v" or len(name.split()) != 1:
        raise ValueError(f"source name '{name}' must be one word starting with V")
    for node in (plus, minus):
        if len(node.split()) != 1:
            raise ValueError(f"node name '{node}' must be one word")
    return f"{name} {plus} {minus} PWL({pwl(time, value)})\n"


def csv_text(time, value):
    rows = [f"{t:.{DIGITS}g},{v:.{DIGITS}g}" for t, v in zip(time, value)]
    return "\n".join(["time_s,ecg_v", *rows]) + "\n"


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Synthetic ECG record as an ngspice PWL source.")
    parser.add_argument("--duration", type=float, default=10.0, help="record length in s (default 10)")
    parser.add_argument("--step", type=float, default=1e-3, help="time grid in s (default 1e-3)")
    parser.add_argument("--bpm-start", type=float, default=60.0, help="first beat's rate (default 60)")
    parser.add_argument("--bpm-stop", type=float, default=120.0, help="last beat's rate (default 120)")
    parser.add_argument("--amplitude", type=float, default=1e-3, help="R peak in V (default 1e-3)")
    parser.add_argument("--out", help="file for the source line, stdout if neither --out nor --csv")
    parser.add_argument("--csv", help="file for time and volts in two columns")
    parser.add_argument("--name", default="Vecg")
    parser.add_argument("--plus", default="ecg")
    parser.add_argument("--minus", default="0")
    arguments = parser.parse_args(argv)

    try:
        time, value = record(
            arguments.duration, arguments.step, arguments.bpm_start, arguments.bpm_stop, arguments.amplitude
        )
        line = source_line(arguments.name, arguments.plus, arguments.minus, time, value)
        if arguments.out:
            with open(arguments.out, "w") as file:
                file.write(line)
        if arguments.csv:
            with open(arguments.csv, "w") as file:
                file.write(csv_text(time, value))
    except (ValueError, OSError) as error:
        print(f"ecg.py: {error}", file=sys.stderr)
        return 1

    if not (arguments.out or arguments.csv):
        sys.stdout.write(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
