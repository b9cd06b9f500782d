#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

import bench
import ecg
import fit
import impulse

GAIN = 50.0

# ECG
ECG_SECONDS = 10.0
ECG_GRID_S = 1e-3
ECG_STEP_S = 0.1e-3
R_WAVE_V = 1e-3
PASSBAND_HZ = 50.0  # inside the passband at every corner, for the model's high-pass corner

# SHORT RECORD
# one beat at 120 bpm, with the R wave at 0.25 s
SHORT_SECONDS = 0.5
SHORT_BPM = 120.0

# OFFSET STEP
# The restore sequence of the logic: held from power-on for one restore length, and after the
# step once sat has risen (within 0.1 ms) and the detection delay has run
STEP_V = 0.3
STEP_AT_S = 10e-3
STEP_EDGE_S = 10e-6
RESTORE_S = 5e-3
RESTORE_DELAY_S = 1e-3
LOGIC_EDGE_S = 1e-6
BASELINE_S = 2e-3  # the level before the step, after the power-up restore has ended
FULL_SCALE_V = 0.5  # differential, +-0.25 V on each output
RETURN_BAND = 0.01
STEP_STOP_S = 1.0
STEP_MAX_STEP_S = 20e-6

# the same step on the transistors, at one corner
CHANNEL_CORNER = "ff_hot"
CHANNEL_STOP_S = 40e-3
CHANNEL_MAX_STEP_S = 5e-6


# COMMON

def prepare():
    run, celsius, vdd = bench.corner()
    parameters, _, _ = bench.fit_blocks(run, celsius, vdd)
    card = bench.model_card(parameters)
    (run.folder / "model_card.spice").write_text(card)
    fields = {
        "osdi": str(bench.compile_model(run)),
        "model": card,
        "conditions": f".temp {celsius:g}\n.param vdd={vdd:g}",
    }
    return run, fields, vdd


def electrode_sources(time, signal):
    # half the differential signal on each electrode, the offset on inp
    return (ecg.source_line("Vecgp", "sigp", "mainsp", time, 0.3 + signal / 2)
            + ecg.source_line("Vecgn", "sign", "mainsn", time, -signal / 2))


def read_record(run, name):
    record = run.table(name, ["time", "vod", "voc"])
    fit.check_record(record["time"])
    return record


def ecg_error(record, grid, signal, settle):
    ideal = GAIN * np.interp(record["time"], grid, signal)
    window = record["time"] >= settle
    if np.count_nonzero(window) < 100:
        raise fit.FitError(f"ECG record: {np.count_nonzero(window)} points after {settle:g} s")
    error = record["vod"][window] - ideal[window]
    return np.sqrt(np.mean(error**2)), np.max(np.abs(error))


def fidelity(time, vod, grid, signal, gain, corner_hz):
    """Error of an output against its input through a gain and a first-order high-pass."""
    time = np.asarray(time, dtype=float)
    if time[-1] > grid[-1] or time[0] < grid[0]:
        raise fit.FitError(f"ECG record: {time[0]:g} to {time[-1]:g} s runs past the input's {grid[0]:g} to {grid[-1]:g} s")
    # the input is straight between its points, so the reference is exact at every time of both
    joined = np.union1d(grid, time)
    reference = gain * fit.highpass(joined, np.interp(joined, grid, signal), corner_hz)
    error = np.asarray(vod, dtype=float) - np.interp(time, joined, reference)
    return np.sqrt(np.mean(error**2)), np.max(np.abs(error))


def passband(run, fields):
    """Gain at 200 Hz and high-pass corner of the fitted model."""
    run.ngspice("record_subhertz", **fields)
    sweep = run.table("subhertz.txt", ["frequency", "gain", "phase"])
    reference = run.table("subhertz_200.txt", ["frequency", "gain200"])["gain200"][0]
    lower, _ = fit.corners(sweep["frequency"], sweep["gain"], reference, PASSBAND_HZ)
    if lower is None:
        raise fit.FitError("subhertz.txt: no high-pass corner above 1 uHz")
    return reference, lower, sweep


def restore_sequence(vdd, step_at):
    """PWL pairs of the restore input: high from power-on, and again after the step."""
    edges = [(0.0, 1), (RESTORE_S, 0), (step_at + RESTORE_DELAY_S, 1), (step_at + RESTORE_DELAY_S + RESTORE_S, 0)]
    pairs = [(0.0, vdd)]
    for moment, level in edges[1:]:
        pairs += [(moment, (1 - level) * vdd), (moment + LOGIC_EDGE_S, level * vdd)]
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in pairs)


def electrode_step(offset, step_at):
    return f"0 0 {step_at:.9g} 0 {step_at + STEP_EDGE_S:.9g} {offset:g}"


# RECORDS

def record_ecg(run, fields, vdd):
    gain_db, corner_hz, _ = passband(run, fields)
    gain = 10 ** (gain_db / 20)

    grid, signal = ecg.record(ECG_SECONDS, ECG_GRID_S)
    (run.folder / "ecg_input.csv").write_text(ecg.csv_text(grid, signal))
    run.ngspice("record_ecg", sources=electrode_sources(grid, signal), step=f"{ECG_STEP_S:g}",
                stop=f"{ECG_SECONDS:g}", **fields)
    record = read_record(run, "record.txt")
    rms, peak = fidelity(record["time"], record["vod"], grid, signal, gain, corner_hz)

    plus, minus = impulse.pulse_lines()
    run.ngspice("record_impulse", plus=plus, minus=minus, **fields)
    direct, electrode, _ = impulse.read_run(run.folder)

    beats = len(ecg.beat_times(ECG_SECONDS)[0])
    return [
        ("fid_rms_uv", 1e6 * rms),
        ("fid_peak_uv", 1e6 * peak),
        ("fid_rms_pct", 100 * rms / (GAIN * R_WAVE_V)),
        ("gain_db", gain_db),
        ("fhp_hz", corner_hz),
        ("vod_max_mv", 1e3 * record["vod"].max()),
        ("vod_min_mv", 1e3 * record["vod"].min()),
        ("beats", beats),
        ("imp_disp_uv", 1e6 * direct["displacement"]),
        ("imp_slope_uv_s", 1e6 * direct["slope"]),
        ("imp_pulse_uv", 1e6 * direct["height"]),
        ("imp_electrode_disp_uv", 1e6 * electrode["displacement"]),
        ("imp_electrode_slope_uv_s", 1e6 * electrode["slope"]),
    ]


def record_short(run, fields, vdd):
    grid, signal = ecg.record(SHORT_SECONDS, ECG_GRID_S, SHORT_BPM, SHORT_BPM)
    (run.folder / "ecg_input.csv").write_text(ecg.csv_text(grid, signal))
    sources = electrode_sources(grid, signal)
    options = dict(sources=sources, step=f"{ECG_STEP_S:g}", stop=f"{SHORT_SECONDS:g}")
    run.ngspice("record_ecg", **options, **fields)
    model = read_record(run, "record.txt")
    (run.folder / "record.txt").rename(run.folder / "record_model.txt")
    run.ngspice("record_ecg_channel", **options)
    channel = read_record(run, "record.txt")
    (run.folder / "record.txt").rename(run.folder / "record_channel.txt")

    difference = np.interp(channel["time"], model["time"], model["vod"]) - channel["vod"]
    rms = np.sqrt(np.mean(difference**2))
    model_rms, _ = ecg_error(model, grid, signal, 0.0)
    channel_rms, _ = ecg_error(channel, grid, signal, 0.0)
    return [
        ("agree_rms_uv", 1e6 * rms),
        ("agree_peak_uv", 1e6 * np.max(np.abs(difference))),
        ("agree_rms_pct", 100 * rms / (GAIN * R_WAVE_V)),
        ("model_err_rms_mv", 1e3 * model_rms),
        ("channel_err_rms_mv", 1e3 * channel_rms),
        ("channel_vod_max_mv", 1e3 * channel["vod"].max()),
        ("model_vod_max_mv", 1e3 * model["vod"].max()),
    ]


def record_subhertz(run, fields, vdd):
    reference, lower, sweep = passband(run, fields)
    figures = [("fhp_hz", lower), ("gain_200_db", reference)]
    for hertz, name in ((0.01, "gain_0p01_db"), (0.1, "gain_0p1_db"), (1.0, "gain_1_db"), (10.0, "gain_10_db")):
        figures.append((name, np.interp(np.log(hertz), np.log(sweep["frequency"]), sweep["gain"])))
    return figures


def across_range(record, reach):
    """Lowest and highest voltage across either pseudo-resistor, which must stay inside the
    sweep that the junction law was fitted to."""
    across = np.concatenate([record["acrossp"], record["acrossn"]])
    low, high = across.min(), across.max()
    if low < -reach or high > reach:
        raise fit.FitError(f"step record: {low:.3g} to {high:.3g} V across a pseudo-resistor, "
                           f"past the +-{reach:.3g} V of the junction sweep")
    return low, high


def time_to_return(record):
    """Time after the step from which the output stays within the band and the restore has
    ended, None if the output is not back by the end of the record."""
    settled = fit.return_time(record["time"], record["vod"], STEP_AT_S, RETURN_BAND * FULL_SCALE_V,
                              since=STEP_AT_S - BASELINE_S)
    if settled is None:
        return None
    # the channel amplifies again only once the restore after the step has ended
    release = RESTORE_DELAY_S + RESTORE_S + LOGIC_EDGE_S / 2
    return max(settled - STEP_AT_S, release)


def step_return(record, label, source):
    settled = time_to_return(record)
    if settled is None:
        print(f"model/records.py step: the {label} step on the {source} has not returned within "
              f"{RETURN_BAND * FULL_SCALE_V * 1e3:g} mV by {record['time'][-1]:g} s", file=sys.stderr)
    return settled


def record_step(run, fields, vdd, corner):
    figures = []
    restore = restore_sequence(vdd, STEP_AT_S)
    for sign, label in ((1, "up"), (-1, "down")):
        electrode = electrode_step(sign * STEP_V, STEP_AT_S)
        run.ngspice("record_step", offset=f"{sign * STEP_V:g}", electrode=electrode, restore=restore,
                    stop=f"{STEP_STOP_S:g}", max_step=f"{STEP_MAX_STEP_S:g}", **fields)
        record = run.table("step.txt", ["time", "vod", "voc", "acrossp", "acrossn"])
        fit.check_record(record["time"])
        (run.folder / "step.txt").rename(run.folder / f"step_{label}.txt")
        low, high = across_range(record, vdd + bench.REACH_BEYOND_V)
        figures.append((f"across_low_{label}_v", low))
        figures.append((f"across_high_{label}_v", high))
        figures.append((f"vod_peak_{label}_mv", 1e3 * record["vod"][np.argmax(np.abs(record["vod"]))]))
        figures.append((f"vod_end_{label}_mv", 1e3 * record["vod"][-1]))
        settled = step_return(record, label, "model")
        figures.append((f"returned_{label}", int(settled is not None)))
        if settled is not None:
            figures.append((f"t_return_{label}_ms", 1e3 * settled))

        if corner != CHANNEL_CORNER:
            continue
        run.ngspice("record_step_channel", offset=f"{sign * STEP_V:g}", electrode=electrode, restore=restore,
                    stop=f"{CHANNEL_STOP_S:g}", max_step=f"{CHANNEL_MAX_STEP_S:g}")
        channel = read_record(run, "step.txt")
        (run.folder / "step.txt").rename(run.folder / f"step_channel_{label}.txt")
        figures.append((f"channel_vod_peak_{label}_mv", 1e3 * channel["vod"][np.argmax(np.abs(channel["vod"]))]))
        settled = step_return(channel, label, "transistors")
        figures.append((f"channel_returned_{label}", int(settled is not None)))
        if settled is not None:
            figures.append((f"channel_t_return_{label}_ms", 1e3 * settled))
    return figures


MODES = {"ecg": record_ecg, "short": record_short, "subhertz": record_subhertz}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records on the Verilog-A channel, fitted at this corner.")
    parser.add_argument("mode", choices=sorted([*MODES, "step"]))
    arguments = parser.parse_args(argv)

    try:
        run, fields, vdd = prepare()
        if arguments.mode == "step":
            figures = record_step(run, fields, vdd, os.environ.get("SIGNOFF_CORNER", ""))
        else:
            figures = MODES[arguments.mode](run, fields, vdd)
        for name, value in figures:
            if not np.isfinite(value):
                raise fit.FitError(f"{name} is not finite")
    except (fit.FitError, ValueError) as error:
        print(f"model/records.py {arguments.mode}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
