import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "measure.py"
spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

SETTLE_S = 5e-3
GAIN_DB = 20 * np.log10(50)


# SYNTHETIC RECORDS

def time_axis(stop=25e-3, seed=7):
    # Uneven steps like ngspice's, ending exactly on the stop time
    steps = np.random.default_rng(seed).uniform(2e-6, 18e-6, int(stop / 2e-6))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 2e-6], stop)


def write_wrdata(path, columns):
    # Same layout as wrdata with wr_singlescale and wr_vecnames
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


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
    result = figures("tran", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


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
    result = figures("swing", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no 200 Hz tone" in result.stderr


def test_missing_run_folder_variable():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT), "swing"], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
