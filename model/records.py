#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

import bench
import ecg
import fit

GAIN = 50.0

# ECG
ECG_SECONDS = 10.0
ECG_GRID_S = 1e-3
ECG_STEP_S = 0.1e-3
ECG_SETTLE_S = 1.0  # the first beat carries the start of the high-pass response
R_WAVE_V = 1e-3

# SHORT RECORD
# one beat at 120 bpm, with the R wave at 0.25 s
SHORT_SECONDS = 0.5
SHORT_BPM = 120.0

# OFFSET STEP
STEP_V = 0.3
STEP_AT_S = 1e-3
FULL_SCALE_V = 0.5  # differential, +-0.25 V on each output
RETURN_BAND = 0.01
STEP_STOP_S = {"tt": 2e4, "ss_cold": 1e5, "ff_hot": 1e3}
STEP_POINTS = 4000  # largest step is the record over this


# COMMON

def prepare():
    run, celsius, vdd = bench.corner()
    parameters, _, _ = bench.fit_blocks(run, celsius)
    card = bench.model_card(parameters)
    (run.folder / "model_card.spice").write_text(card)
    fields = {
        "osdi": str(bench.compile_model(run)),
        "model": card,
        "conditions": f".temp {celsius:g}\n.param vdd={vdd:g}",
    }
    return run, fields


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


# RECORDS

def record_ecg(run, fields):
    grid, signal = ecg.record(ECG_SECONDS, ECG_GRID_S)
    (run.folder / "ecg_input.csv").write_text(ecg.csv_text(grid, signal))
    run.ngspice("record_ecg", sources=electrode_sources(grid, signal), step=f"{ECG_STEP_S:g}",
                stop=f"{ECG_SECONDS:g}", **fields)
    record = read_record(run, "record.txt")
    rms, peak = ecg_error(record, grid, signal, ECG_SETTLE_S)
    beats = len(ecg.beat_times(ECG_SECONDS)[0])
    return [
        ("err_rms_mv", 1e3 * rms),
        ("err_peak_mv", 1e3 * peak),
        ("err_rms_pct", 100 * rms / (GAIN * R_WAVE_V)),
        ("vod_max_mv", 1e3 * record["vod"].max()),
        ("vod_min_mv", 1e3 * record["vod"].min()),
        ("beats", beats),
    ]


def record_short(run, fields):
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


def record_subhertz(run, fields):
    run.ngspice("record_subhertz", **fields)
    sweep = run.table("subhertz.txt", ["frequency", "gain", "phase"])
    reference = run.table("subhertz_200.txt", ["frequency", "gain200"])["gain200"][0]
    lower, _ = fit.corners(sweep["frequency"], sweep["gain"], reference, 50.0)
    if lower is None:
        raise fit.FitError("subhertz.txt: no high-pass corner above 1 uHz")
    figures = [("fhp_hz", lower), ("gain_200_db", reference)]
    for hertz, name in ((0.01, "gain_0p01_db"), (0.1, "gain_0p1_db"), (1.0, "gain_1_db"), (10.0, "gain_10_db")):
        figures.append((name, np.interp(np.log(hertz), np.log(sweep["frequency"]), sweep["gain"])))
    return figures


def record_step(run, fields, corner):
    stop = STEP_STOP_S.get(corner)
    if stop is None:
        raise fit.FitError(f"no step record length for the corner {corner}")
    figures = []
    for sign, label in ((1, "up"), (-1, "down")):
        run.ngspice("record_step", offset=f"{sign * STEP_V:g}", stop=f"{stop:g}",
                    max_step=f"{stop / STEP_POINTS:g}", **fields)
        record = read_record(run, "step.txt")
        (run.folder / "step.txt").rename(run.folder / f"step_{label}.txt")
        settled = fit.return_time(record["time"], record["vod"], STEP_AT_S, RETURN_BAND * FULL_SCALE_V)
        figures.append((f"vod_peak_{label}_mv", 1e3 * record["vod"][np.argmax(np.abs(record["vod"]))]))
        figures.append((f"vod_end_{label}_mv", 1e3 * record["vod"][-1]))
        if settled is None:
            print(f"model/records.py step: the {label} step has not returned within "
                  f"{RETURN_BAND * FULL_SCALE_V * 1e3:g} mV by {stop:g} s", file=sys.stderr)
            figures.append((f"returned_{label}", 0))
        else:
            figures.append((f"returned_{label}", 1))
            figures.append((f"t_return_{label}_s", settled - STEP_AT_S))
    return figures


MODES = {"ecg": record_ecg, "short": record_short, "subhertz": record_subhertz, "step": record_step}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records on the Verilog-A channel, fitted at this corner.")
    parser.add_argument("mode", choices=sorted(MODES))
    arguments = parser.parse_args(argv)

    try:
        run, fields = prepare()
        if arguments.mode == "step":
            figures = record_step(run, fields, os.environ.get("SIGNOFF_CORNER", ""))
        else:
            figures = MODES[arguments.mode](run, fields)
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
