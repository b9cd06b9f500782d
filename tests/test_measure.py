import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from wrdata import write_wrdata

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "measure.py"
spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

SETTLE_S = 5e-3
GAIN_DB = 20 * np.log10(50)


# SYNTHETIC RECORDS

def time_axis(stop=25e-3, seed=7, shortest=2e-6, longest=18e-6):
    # Uneven steps like ngspice's, ending exactly on the stop time
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(stop / shortest))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - shortest], stop)


def tran_record(folder, gain=50.0, shift_deg=0.0, stop=25e-3, drop=None):
    time = time_axis(stop)
    tone_in = 1e-3 * np.sin(2 * np.pi * 200 * time + 0.4)
    mains = 10e-3 * np.sin(2 * np.pi * 50 * time)
    ripple = 10e-3 * np.sin(2 * np.pi * 1000 * time + 1.1)

    # Wrong gain and a decaying step before settling, to catch a window taken from the start
    early = time < SETTLE_S
    tone_out = gain * 1e-3 * np.sin(2 * np.pi * 200 * time + 0.4 + np.radians(shift_deg))
    tone_out = np.where(early, 0.2 * tone_out + 0.1 * np.exp(-time / 1e-3), tone_out)
    leak = 4e-3 * np.sin(2 * np.pi * 50 * time + 0.3) + 6e-3 * np.sin(2 * np.pi * 1000 * time + 2.0)

    columns = {
        "time": time,
        "v(inp)": 0.3 + mains + tone_in / 2,
        "v(inn)": mains - tone_in / 2,
        "v(outp)": 0.6 + ripple + (tone_out + leak) / 2,
        "v(outn)": 0.6 + ripple - (tone_out + leak) / 2,
    }
    columns.pop(drop, None)
    return write_wrdata(folder / "tran.dat", columns)


def bump(time, centre, height, width=0.3e-3):
    return height * np.exp(-(((time - centre) / width) ** 2) / 2)


def swing_record(folder, dip_at, peak_at, amplitude=0.25, tone=True):
    time = time_axis()

    # A larger excursion before settling must not count
    common = 0.6 + bump(time, dip_at, -12e-3) + bump(time, peak_at, 7e-3) + bump(time, 2e-3, -0.2)
    swing = amplitude * np.sin(2 * np.pi * 200 * time + 0.9) if tone else 0.0 * time
    swing = swing + 0.01 * amplitude * np.sin(2 * np.pi * 400 * time)
    columns = {"time": time, "v(outp)": common + swing, "v(outn)": common - swing}
    return write_wrdata(folder / "swing.dat", columns)


def figures(mode, folder, *options):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), mode, *options],
        env={**os.environ, "SIGNOFF_DIR": str(folder)},
        capture_output=True,
        text=True,
    )
    return result


def assert_refused(mode, folder, message):
    result = figures(mode, folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# KNOWN ANSWERS

def test_gain_of_fifty_with_interference(tmp_path):
    tran_record(tmp_path)
    gain, phase = dict(measure.measure_tran(tmp_path, SETTLE_S)).values()
    assert gain == pytest.approx(GAIN_DB, abs=0.01)
    assert phase == pytest.approx(0.0, abs=0.05)


def test_phase_lag(tmp_path):
    tran_record(tmp_path, shift_deg=-30.0)
    assert dict(measure.measure_tran(tmp_path, SETTLE_S))["phase_deg"] == pytest.approx(-30.0, abs=0.05)


def test_inverted_output_reads_180(tmp_path):
    tran_record(tmp_path, gain=-50.0)
    gain, phase = dict(measure.measure_tran(tmp_path, SETTLE_S)).values()
    assert gain == pytest.approx(GAIN_DB, abs=0.01)
    assert abs(phase) == pytest.approx(180.0, abs=0.05)


def test_tran_command_line(tmp_path):
    tran_record(tmp_path, shift_deg=-30.0)
    result = figures("tran", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["gain_db", "phase_deg"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(GAIN_DB, abs=0.01)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(-30.0, abs=0.05)


def test_swing_amplitude(tmp_path):
    swing_record(tmp_path, dip_at=9e-3, peak_at=17e-3)
    assert dict(measure.measure_swing(tmp_path, SETTLE_S))["swing_mv"] == pytest.approx(500.0, rel=1e-3)


@pytest.mark.parametrize("dip_at, peak_at", [(9e-3, 17e-3), (17e-3, 9e-3)])
def test_common_mode_extremes_in_either_order(tmp_path, dip_at, peak_at):
    swing_record(tmp_path, dip_at, peak_at)
    result = figures("swing", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = [line.split(" = ") for line in result.stdout.splitlines()]
    assert [name for name, _ in lines] == ["vocm_mv", "vocm_mv", "swing_mv"]
    assert float(lines[0][1]) == pytest.approx(588.0, abs=0.02)
    assert float(lines[1][1]) == pytest.approx(607.0, abs=0.02)
    assert float(lines[2][1]) == pytest.approx(500.0, rel=1e-3)


def test_settle_option_moves_the_window(tmp_path):
    tran_record(tmp_path)
    result = figures("tran", tmp_path, "--settle-ms", "6")
    assert result.returncode != 0
    assert "too short" in result.stderr


# BROKEN RECORDS

def garble(path):
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-0", "e-O", 1)
    path.write_text("\n".join(lines) + "\n")


def non_finite(path):
    lines = path.read_text().splitlines()
    lines[100] = " nan" + lines[100][15:]
    path.write_text("\n".join(lines) + "\n")


BROKEN = {
    "missing file": (lambda folder: None, "cannot read"),
    "missing column": (lambda folder: tran_record(folder, drop="v(outn)"), "no column v(outn)"),
    "garbled number": (lambda folder: garble(tran_record(folder)), "line 101: unreadable"),
    "non-finite number": (lambda folder: non_finite(tran_record(folder)), "line 101: non-finite"),
    "header only": (lambda folder: (folder / "tran.dat").write_text(" time v(inp) v(inn) v(outp) v(outn)\n"), "no data"),
    "short record": (lambda folder: tran_record(folder, stop=20e-3), "too short"),
    "absent tone": (lambda folder: tran_record(folder, gain=0.0), "no 200 Hz tone"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_record_raises(tmp_path, case):
    make, message = BROKEN[case]
    make(tmp_path)
    with pytest.raises(measure.MeasureError, match=re.escape(message)):
        measure.measure_tran(tmp_path, SETTLE_S)


@pytest.mark.parametrize("case", ["missing file", "missing column", "garbled number", "short record"])
def test_broken_record_fails_command_line(tmp_path, case):
    make, message = BROKEN[case]
    make(tmp_path)
    assert_refused("tran", tmp_path, message)


def test_time_going_back_raises():
    time = time_axis()
    time[500] = time[498]
    with pytest.raises(measure.MeasureError, match="does not increase at sample 500"):
        measure.last_window(time, SETTLE_S)


def test_coarse_step_raises():
    time = time_axis()
    time = np.delete(time, np.arange(1500, 1520))
    with pytest.raises(measure.MeasureError, match="time step"):
        measure.last_window(time, SETTLE_S)


def test_swing_without_tone_fails(tmp_path):
    swing_record(tmp_path, dip_at=9e-3, peak_at=17e-3, tone=False)
    assert_refused("swing", tmp_path, "no 200 Hz tone")


def test_missing_run_folder_variable():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT), "swing"], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


# STEP RECORDS

EDGE_S = 50e-6
STEP_MV = 200.0


def second_order(since, damping, natural_hz):
    # Unit step response, zero before the edge
    omega = 2 * np.pi * natural_hz
    damped = omega * np.sqrt(1 - damping**2)
    since = np.maximum(since, 0.0)
    oscillation = np.cos(damped * since) + damping / np.sqrt(1 - damping**2) * np.sin(damped * since)
    return 1 - np.exp(-damping * omega * since) * oscillation


def first_order(since, time_constant):
    return 1 - np.exp(-np.maximum(since, 0.0) / time_constant)


def ringing(since):
    return second_order(since, 0.6, 30e3)  # 9.48 % overshoot


def single_pole(since):
    return first_order(since, 6e-6)  # settles to 1 % in 27.63 us


def sluggish(since):
    return first_order(since, 30e-6)


def step_record(
    folder,
    response=ringing,
    output_sign=1.0,
    input_sign=1.0,
    edge_at=EDGE_S,
    delay=0.0,
    stop=400e-6,
    longest=0.2e-6,
    drop=None,
):
    time = time_axis(stop, seed=3, shortest=0.05e-6, longest=longest)

    # 1 us input edge, its midpoint half a microsecond in
    ramp = input_sign * 2e-3 * np.clip((time - edge_at) / 1e-6, 0.0, 1.0)
    midpoint = edge_at + 0.5e-6

    # Output offset before the edge, and the droop of a 2.7 Hz high-pass corner after it
    since = time - midpoint - delay
    droop = np.exp(-np.maximum(since, 0.0) / 60e-3)
    differential = -35e-3 + output_sign * STEP_MV * 1e-3 * response(since) * droop

    columns = {
        "time": time,
        "v(sigp)": 0.3 + ramp,
        "v(sign)": -ramp,
        "v(outp)": 0.6 + differential / 2,
        "v(outn)": 0.6 - differential / 2,
    }
    columns.pop(drop, None)
    return write_wrdata(folder / "step.dat", columns)


def reference_settle_us(response, band=0.01):
    since = np.arange(0.0, 100e-6, 1e-9)
    outside = np.flatnonzero(abs(response(since) - 1) > band)
    return since[outside[-1]] * 1e6


def test_second_order_step(tmp_path):
    step_record(tmp_path)
    overshoot, settle, step = dict(measure.measure_step(tmp_path)).values()
    assert overshoot == pytest.approx(100 * np.exp(-np.pi * 0.6 / 0.8), abs=0.05)
    assert settle == pytest.approx(reference_settle_us(ringing), abs=0.2)
    assert step == pytest.approx(STEP_MV, rel=1e-3)


def test_first_order_step_has_no_overshoot_despite_droop(tmp_path):
    step_record(tmp_path, response=single_pole)
    overshoot, settle, step = dict(measure.measure_step(tmp_path)).values()
    assert overshoot == pytest.approx(0.0, abs=0.02)
    assert settle == pytest.approx(6 * np.log(100), abs=0.2)
    assert step == pytest.approx(STEP_MV, rel=1e-3)


@pytest.mark.parametrize("input_sign, output_sign", [(1.0, -1.0), (-1.0, -1.0), (-1.0, 1.0)])
def test_step_polarity(tmp_path, input_sign, output_sign):
    step_record(tmp_path, input_sign=input_sign, output_sign=output_sign)
    overshoot, settle, step = dict(measure.measure_step(tmp_path)).values()
    assert overshoot == pytest.approx(100 * np.exp(-np.pi * 0.6 / 0.8), abs=0.05)
    assert settle == pytest.approx(reference_settle_us(ringing), abs=0.2)
    assert step == pytest.approx(output_sign * STEP_MV, rel=1e-3)


@pytest.mark.parametrize("edge_at, delay", [(50e-6, 5e-6), (80e-6, 0.0), (80e-6, 5e-6)])
def test_settling_counts_from_the_input_edge(tmp_path, edge_at, delay):
    step_record(tmp_path, response=single_pole, edge_at=edge_at, delay=delay)
    settle = dict(measure.measure_step(tmp_path))["settle_us"]
    assert settle == pytest.approx(6 * np.log(100) + delay * 1e6, abs=0.2)


def test_step_command_line(tmp_path):
    step_record(tmp_path)
    result = figures("step", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = [line.split(" = ") for line in result.stdout.splitlines()]
    assert [name for name, _ in lines] == ["overshoot_pct", "settle_us", "step_mv"]
    assert float(lines[0][1]) == pytest.approx(9.48, abs=0.05)
    assert float(lines[2][1]) == pytest.approx(STEP_MV, rel=1e-3)


def test_step_takes_no_settle_option(tmp_path):
    step_record(tmp_path)
    result = figures("step", tmp_path, "--settle-ms", "1")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "takes no --settle-ms" in result.stderr


def header_only(path, names):
    path.write_text("".join(f" {name:<15}" for name in names) + "\n")


STEP_COLUMNS = ["time", "v(sigp)", "v(sign)", "v(outp)", "v(outn)"]

BROKEN_STEP = {
    "missing file": (lambda folder: None, "cannot read"),
    "missing column": (lambda folder: step_record(folder, drop="v(sigp)"), "no column v(sigp)"),
    "empty file": (lambda folder: (folder / "step.dat").write_text(""), "is empty"),
    "garbled number": (lambda folder: garble(step_record(folder)), "line 101: unreadable"),
    "header only": (lambda folder: header_only(folder / "step.dat", STEP_COLUMNS), "no data"),
    "short record": (lambda folder: step_record(folder, stop=300e-6), "too short"),
    "no idle before the edge": (lambda folder: step_record(folder, edge_at=10e-6), "too short"),
    "no input step": (lambda folder: step_record(folder, input_sign=0.0), "no step in v(sigp) - v(sign)"),
    "no output step": (lambda folder: step_record(folder, output_sign=0.0), "no step in v(outp) - v(outn)"),
    "coarse steps": (lambda folder: step_record(folder, longest=0.6e-6), "time step"),
    "slow response": (lambda folder: step_record(folder, response=sluggish), "still outside"),
}


@pytest.mark.parametrize("case", BROKEN_STEP)
def test_broken_step_record_fails(tmp_path, case):
    make, message = BROKEN_STEP[case]
    make(tmp_path)
    with pytest.raises(measure.MeasureError, match=re.escape(message)):
        measure.measure_step(tmp_path)
    assert_refused("step", tmp_path, message)


# LOW-TONE RECORDS

LOW_SETTLE_S = 40.0


def lowtone_record(folder, gain_full_db=33.5, gain_small_db=34.0, harmonics=None, stop=40.4, longest=0.9e-3, drop=None):
    # Like the deck, the record holds only the end of the run
    time = 39.9 + time_axis(stop - 39.9, seed=11, shortest=20e-6, longest=longest)
    phase = 2 * np.pi * 5 * time + 0.7
    early = time < LOW_SETTLE_S - 1e-3  # one time step clear of the window
    if harmonics is None:
        harmonics = {2: 0.006, 3: 0.008, 11: 0.03}

    columns = {"time": time}
    for channel, amplitude, gain_db in [("full", 10e-3, gain_full_db), ("small", 1e-3, gain_small_db)]:
        tone_in = amplitude * np.sin(phase)
        peak = amplitude * 10 ** (gain_db / 20)
        tone_out = peak * np.sin(phase + 0.2)
        if channel == "full":
            for order, share in harmonics.items():
                tone_out = tone_out + share * peak * np.sin(order * (phase + 0.2) + order)

        # Wrong gain and a decaying offset before settling, to catch a window taken from the start
        tone_out = np.where(early, 0.5 * tone_out + 0.05 * np.exp(-(time - 39.9) / 0.25), tone_out)
        differential_out = 12e-3 + tone_out
        columns[f"v(inp_{channel})"] = 0.3 + tone_in / 2
        columns[f"v(inn_{channel})"] = -tone_in / 2
        columns[f"v(outp_{channel})"] = 0.6 + differential_out / 2
        columns[f"v(outn_{channel})"] = 0.6 - differential_out / 2

    columns.pop(drop, None)
    return write_wrdata(folder / "lowtone.dat", columns)


@pytest.mark.parametrize("gain_full_db, gain_small_db", [(33.5, 34.0), (34.0, 33.5)])
def test_lowtone_gain_difference_in_either_order(tmp_path, gain_full_db, gain_small_db):
    lowtone_record(tmp_path, gain_full_db, gain_small_db)
    result = dict(measure.measure_lowtone(tmp_path, LOW_SETTLE_S))
    assert result["gain_small_db"] == pytest.approx(gain_small_db, abs=0.005)
    assert result["gain_full_db"] == pytest.approx(gain_full_db, abs=0.005)
    assert result["gain_delta_db"] == pytest.approx(gain_full_db - gain_small_db, abs=0.005)


def test_thd_counts_harmonics_two_to_ten(tmp_path):
    # 0.6 % and 0.8 % make 1 %, and the 11th harmonic is out of the sum
    lowtone_record(tmp_path)
    assert dict(measure.measure_lowtone(tmp_path, LOW_SETTLE_S))["thd_pct"] == pytest.approx(1.0, abs=0.005)


def test_thd_of_clean_tone(tmp_path):
    lowtone_record(tmp_path, harmonics={})
    assert dict(measure.measure_lowtone(tmp_path, LOW_SETTLE_S))["thd_pct"] == pytest.approx(0.0, abs=0.005)


def test_thd_of_tenth_harmonic(tmp_path):
    lowtone_record(tmp_path, harmonics={10: 0.02})
    assert dict(measure.measure_lowtone(tmp_path, LOW_SETTLE_S))["thd_pct"] == pytest.approx(2.0, abs=0.005)


def test_lowtone_command_line(tmp_path):
    lowtone_record(tmp_path)
    result = figures("lowtone", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = [line.split(" = ") for line in result.stdout.splitlines()]
    assert [name for name, _ in lines] == ["gain_small_db", "gain_full_db", "gain_delta_db", "thd_pct"]
    assert [float(value) for _, value in lines] == pytest.approx([34.0, 33.5, -0.5, 1.0], abs=0.005)


def test_lowtone_settle_option_moves_the_window(tmp_path):
    lowtone_record(tmp_path)
    result = figures("lowtone", tmp_path, "--settle-ms", "40100")
    assert result.returncode != 0
    assert "too short" in result.stderr


LOWTONE_COLUMNS = ["time"] + [
    f"v({node}_{channel})" for channel in ["full", "small"] for node in ["inp", "inn", "outp", "outn"]
]

BROKEN_LOWTONE = {
    "missing file": (lambda folder: None, "cannot read"),
    "missing column": (lambda folder: lowtone_record(folder, drop="v(outn_small)"), "no column v(outn_small)"),
    "empty file": (lambda folder: (folder / "lowtone.dat").write_text(""), "is empty"),
    "garbled number": (lambda folder: garble(lowtone_record(folder)), "line 101: unreadable"),
    "header only": (lambda folder: header_only(folder / "lowtone.dat", LOWTONE_COLUMNS), "no data"),
    "short record": (lambda folder: lowtone_record(folder, stop=40.3), "too short"),
    "coarse steps": (lambda folder: lowtone_record(folder, longest=1.5e-3), "time step"),
    "no small tone": (
        lambda folder: lowtone_record(folder, gain_small_db=-np.inf),
        "no 5 Hz tone in v(outp_small) - v(outn_small)",
    ),
    "no full tone": (
        lambda folder: lowtone_record(folder, gain_full_db=-np.inf, harmonics={}),
        "no 5 Hz tone in v(outp_full) - v(outn_full)",
    ),
}


@pytest.mark.parametrize("case", BROKEN_LOWTONE)
def test_broken_lowtone_record_fails(tmp_path, case):
    make, message = BROKEN_LOWTONE[case]
    make(tmp_path)
    with pytest.raises(measure.MeasureError, match=re.escape(message)):
        measure.measure_lowtone(tmp_path, LOW_SETTLE_S)
    assert_refused("lowtone", tmp_path, message)


# RESTORE RECORDS

SUPPLY_V = 1.8
STEP_AT_S = 1e-3
DETECT_S = 1e-3
RESTORE_S = 5e-3


def logic(time, rise, fall=np.inf):
    return np.where((time >= rise) & (time < fall), SUPPLY_V, 0.0)


def restore_channel(time, sign, level, decay, sat_delay=5e-6, excursion=1.0, release_mv=1.0, again=None):
    """One channel of the restore_step record: the output leaves its level at the step, comes
    back exponentially from the restore's start, and steps by release_mv when it ends. A second
    restore pulse starts at again, if given, and lasts RESTORE_S."""
    sat_rise = STEP_AT_S + sat_delay
    start = sat_rise + DETECT_S
    stop = start + RESTORE_S
    restore = logic(time, start, stop)
    if again is not None:
        restore = np.maximum(restore, logic(time, again, again + RESTORE_S))
    since = time - start
    away = sign * excursion * np.where(since < 0, 1.0, np.exp(-np.maximum(since, 0.0) / decay))
    differential = level + np.where(time < STEP_AT_S, 0.0, away) + np.where(time >= stop, release_mv * 1e-3, 0.0)
    ramp = np.clip((time - STEP_AT_S) / 10e-6, 0.0, 1.0)
    return {
        "sigp": 0.3 + sign * 0.3 * ramp,
        "outp": 0.6 + differential / 2,
        "outn": 0.6 - differential / 2,
        "sat": logic(time, sat_rise, start + 0.2e-3),
        "restore": restore,
    }


def restore_step_record(folder, up_decay=0.2e-3, down_decay=0.4e-3, stop=60e-3, drop=None, up_again=None,
                        **options):
    time = time_axis(stop, seed=5, shortest=2e-6, longest=5e-6)
    columns = {"time": time, "v(vdd)": np.full_like(time, SUPPLY_V)}
    for channel, sign, decay, again in (("up", 1.0, up_decay, up_again), ("down", -1.0, down_decay, None)):
        for node, signal in restore_channel(time, sign, 2e-3, decay, again=again, **options).items():
            columns[f"v({node}_{channel})"] = signal
    columns.pop(drop, None)
    return write_wrdata(folder / "restore_step.dat", columns)


def expected_return_ms(decay, excursion=1.0, sat_delay=5e-6):
    # from the midpoint of the 10 us input edge, and never before the restore's release
    start = STEP_AT_S + sat_delay + DETECT_S
    settled = start + decay * np.log(excursion / 5e-3)
    return (max(settled, start + RESTORE_S) - STEP_AT_S - 5e-6) * 1e3


def by_name(figures):
    values = {}
    for name, value in figures:
        values.setdefault(name, []).append(value)
    return values


def test_restore_return_counts_to_the_release(tmp_path):
    # back within the band 1.1 and 2.1 ms after the restore's start, which lasts 5 ms
    restore_step_record(tmp_path)
    values = by_name(measure.measure_restore_step(tmp_path))
    assert values["t_return_ms"] == pytest.approx([6.0, 6.0], abs=0.01)
    assert values["returned"] == [1, 1]


def test_restore_return_after_the_release_of_each_sign(tmp_path):
    # decays that leave the output outside the band when the restore ends
    restore_step_record(tmp_path, up_decay=1.2e-3, down_decay=1.5e-3, release_mv=0.0)
    values = by_name(measure.measure_restore_step(tmp_path))
    assert values["t_return_ms"] == pytest.approx([expected_return_ms(1.2e-3), expected_return_ms(1.5e-3)], abs=0.01)
    assert values["t_return_ms"][0] > 7.0
    assert values["returned"] == [1, 1]


def test_restore_return_in_either_order(tmp_path):
    restore_step_record(tmp_path, up_decay=1.5e-3, down_decay=1.2e-3, release_mv=0.0)
    values = by_name(measure.measure_restore_step(tmp_path))
    assert values["t_return_ms"] == pytest.approx([expected_return_ms(1.5e-3), expected_return_ms(1.2e-3)], abs=0.01)


def test_restore_return_counts_to_a_second_restore(tmp_path):
    # a second 5 ms restore from 10 ms holds the channel until 15 ms, 14 ms after the step
    restore_step_record(tmp_path, up_again=10e-3)
    values = by_name(measure.measure_restore_step(tmp_path))
    assert values["t_return_ms"] == pytest.approx([14.0 - 0.005, 6.0], abs=0.01)
    assert values["restore_length_ms"] == pytest.approx([5.0, 5.0], abs=0.01)


def test_restore_held_at_the_end_reads_past_the_record(tmp_path):
    restore_step_record(tmp_path, up_again=58e-3)
    values = by_name(measure.measure_restore_step(tmp_path))
    assert values["returned"] == [0, 1]
    assert values["t_return_ms"][0] == pytest.approx(60.0 - 1.005, abs=0.01)


def test_restore_sequence_and_release(tmp_path):
    restore_step_record(tmp_path, release_mv=3.0)
    values = by_name(measure.measure_restore_step(tmp_path))
    assert values["release_mv"] == pytest.approx([3.0, 3.0], abs=0.01)
    assert values["sat_rise_ms"] == pytest.approx([0.0, 0.0], abs=0.01)
    assert values["restore_delay_ms"] == pytest.approx([1.0, 1.0], abs=0.01)
    assert values["restore_length_ms"] == pytest.approx([5.0, 5.0], abs=0.01)
    assert values["sat_fall_ms"] == pytest.approx([1.2, 1.2], abs=0.01)


def test_release_of_either_sign_reads_positive(tmp_path):
    restore_step_record(tmp_path, release_mv=-3.0)
    assert by_name(measure.measure_restore_step(tmp_path))["release_mv"] == pytest.approx([3.0, 3.0], abs=0.01)


def test_restore_not_returned_reads_past_the_record(tmp_path):
    # a decay of 20 ms from 1 V needs 106 ms to come within 5 mV
    restore_step_record(tmp_path, up_decay=20e-3)
    values = by_name(measure.measure_restore_step(tmp_path))
    assert values["returned"] == [0, 1]
    assert values["t_return_ms"][0] == pytest.approx(60.0 - 1.005, abs=0.01)


def test_restore_step_command_line(tmp_path):
    restore_step_record(tmp_path)
    result = figures("restore_step", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("t_return_ms = ") == 2


BROKEN_RESTORE_STEP = {
    "missing file": (lambda folder: None, "cannot read"),
    "missing column": (lambda folder: restore_step_record(folder, drop="v(sat_down)"), "no column v(sat_down)"),
    "garbled number": (lambda folder: garble(restore_step_record(folder)), "line 101: unreadable"),
    "no sat": (lambda folder: restore_step_record(folder, sat_delay=80e-3), "sat_up does not rise"),
}


@pytest.mark.parametrize("case", BROKEN_RESTORE_STEP)
def test_broken_restore_step_record_fails(tmp_path, case):
    make, message = BROKEN_RESTORE_STEP[case]
    make(tmp_path)
    assert_refused("restore_step", tmp_path, message)


POWERUP_ON_S = 10e-3  # the supply ramp ends at 1.62 V


def powerup_record(folder, good_from=(17.9e-3, 17.9e-3), sum_from=(0.0, 0.0), stop=70e-3, tone_mv=1.0, sign=1.0,
                   drop=None, channels=("fast", "slow")):
    time = time_axis(stop, seed=9, shortest=2e-6, longest=5e-6)
    columns = {"time": time}
    for channel, gain_from, common_from in zip(channels, good_from, sum_from):
        tone = tone_mv * 1e-3 * np.sin(2 * np.pi * 200 * time)
        output = np.where(time >= gain_from, sign * 50 * tone, 0.0) + 0.1
        common = np.where(time >= common_from, 0.6, 0.3)
        columns.update({
            f"v(vdd_{channel})": 1.62 * np.clip(time / POWERUP_ON_S, 0.0, 1.0),
            f"v(inp_{channel})": 0.3 + tone / 2,
            f"v(inn_{channel})": -tone / 2,
            f"v(outp_{channel})": 0.6 + output / 2,
            f"v(outn_{channel})": 0.6 - output / 2,
            f"v(sat_{channel})": logic(time, 1e-3, 8e-3) * np.clip(time / POWERUP_ON_S, 0.0, 1.0),
            f"v(restore_{channel})": logic(time, 0.0, 13e-3) * np.clip(time / POWERUP_ON_S, 0.0, 1.0),
            f"v(x{channel}.xchannel.sump)": common,
            f"v(x{channel}.xchannel.sumn)": common,
        })
    columns.pop(drop, None)
    return write_wrdata(folder / "restore_powerup.dat", columns)


def powerup_figures(folder):
    # each ramp is its own deck; the record here holds both channels
    fast = by_name(measure.measure_restore_powerup(folder, "fast"))
    slow = by_name(measure.measure_restore_powerup(folder, "slow"))
    return {name: fast[name] + slow[name] for name in fast}


def test_powerup_reads_only_its_own_channel(tmp_path):
    powerup_record(tmp_path, good_from=(12.9e-3,), channels=("slow",))
    assert by_name(measure.measure_restore_powerup(tmp_path, "slow"))["amplifying"] == [1]
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.measure_restore_powerup(tmp_path, "fast")


def test_powerup_amplifies_after_the_first_clean_window(tmp_path):
    # The windows are one tone period long and start 1 ms apart from the supply's 1.619 V
    # point at 9.994 ms, so the first clean one starts at 17.994 ms and ends 13 ms after that
    # point. A window with no gain for its first 18 % can still read within the gain limits,
    # since a part of a sine period has its own phasor, so one window earlier is allowed
    powerup_record(tmp_path, good_from=(17.9e-3, 12.9e-3))
    values = powerup_figures(tmp_path)
    assert 12.0 - 0.01 <= values["t_amplify_ms"][0] <= 13.0 + 0.01
    assert 7.0 - 0.01 <= values["t_amplify_ms"][1] <= 8.0 + 0.01
    assert values["amplifying"] == [1, 1]
    assert values["t_release_ms"] == pytest.approx([3.006, 3.006], abs=0.01)
    assert values["sat_fall_ms"] == pytest.approx([-1.994, -1.994], abs=0.01)


def test_powerup_waits_for_the_summing_nodes(tmp_path):
    # The CM averages 500 mV or more over a window that starts within 1.67 ms of 30.5 ms,
    # first the one from 28.994 ms
    powerup_record(tmp_path, good_from=(12.9e-3, 12.9e-3), sum_from=(0.0, 30.5e-3))
    values = powerup_figures(tmp_path)
    assert values["t_amplify_ms"][1] == pytest.approx(24.0, abs=0.01)


def test_powerup_never_amplifying_reads_past_the_record(tmp_path):
    powerup_record(tmp_path, good_from=(80e-3, 12.9e-3))
    values = powerup_figures(tmp_path)
    assert values["amplifying"] == [0, 1]
    assert values["t_amplify_ms"][0] == pytest.approx(70.0 - 9.994, abs=0.01)


def test_powerup_inverted_output_does_not_amplify(tmp_path):
    powerup_record(tmp_path, good_from=(12.9e-3, 12.9e-3), sign=-1.0)
    assert powerup_figures(tmp_path)["amplifying"] == [0, 0]


BROKEN_POWERUP = {
    "missing file": (lambda folder: None, "cannot read"),
    "missing column": (lambda folder: powerup_record(folder, drop="v(xfast.xchannel.sump)"), "no column"),
    "garbled number": (lambda folder: garble(powerup_record(folder)), "line 101: unreadable"),
    "no tone": (lambda folder: powerup_record(folder, tone_mv=0.0), "no 200 Hz tone"),
}


@pytest.mark.parametrize("case", BROKEN_POWERUP)
def test_broken_powerup_record_fails(tmp_path, case):
    make, message = BROKEN_POWERUP[case]
    make(tmp_path)
    assert_refused("restore_powerup", tmp_path, message)


def test_slow_powerup_needs_its_own_columns(tmp_path):
    powerup_record(tmp_path, drop="v(xslow.xchannel.sumn)")
    assert_refused("restore_powerup_slow", tmp_path, "no column v(xslow.xchannel.sumn)")


def recover_record(folder, decay=1e-3, stop=60e-3, drop=None):
    time = time_axis(stop, seed=11, shortest=2e-6, longest=5e-6)
    common = 0.6 + 1.2 * np.exp(-time / decay)
    columns = {
        "time": time,
        "v(vdd)": np.full_like(time, SUPPLY_V),
        "v(sat)": logic(time, 0.0, 2e-3),
        "v(restore)": logic(time, 1e-3, 6e-3),
        "v(xdut.xchannel.sump)": common + 0.01,
        "v(xdut.xchannel.sumn)": common - 0.01,
    }
    columns.pop(drop, None)
    return write_wrdata(folder / "restore_recover.dat", columns)


def test_recover_time_to_650_mv(tmp_path):
    recover_record(tmp_path)
    values = dict(measure.measure_restore_recover(tmp_path))
    assert values["t_recover_ms"] == pytest.approx(np.log(1.2 / 0.05), abs=0.01)
    assert values["recovered"] == 1
    assert values["restore_delay_ms"] == pytest.approx(1.0, abs=0.01)
    assert values["restore_length_ms"] == pytest.approx(5.0, abs=0.01)
    assert values["t_release_ms"] == pytest.approx(6.0, abs=0.01)


def test_recover_not_reached_reads_past_the_record(tmp_path):
    recover_record(tmp_path, decay=30e-3)
    values = dict(measure.measure_restore_recover(tmp_path))
    assert values["recovered"] == 0
    assert values["t_recover_ms"] == pytest.approx(60.0, abs=0.01)


BROKEN_RECOVER = {
    "missing file": (lambda folder: None, "cannot read"),
    "missing column": (lambda folder: recover_record(folder, drop="v(restore)"), "no column v(restore)"),
    "garbled number": (lambda folder: garble(recover_record(folder)), "line 101: unreadable"),
}


@pytest.mark.parametrize("case", BROKEN_RECOVER)
def test_broken_recover_record_fails(tmp_path, case):
    make, message = BROKEN_RECOVER[case]
    make(tmp_path)
    assert_refused("restore_recover", tmp_path, message)
