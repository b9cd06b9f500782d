import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "mismatch.py"
spec = importlib.util.spec_from_file_location("mismatch", SCRIPT)
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)


def write_samples(folder, rows):
    for number, row in enumerate(rows, start=1):
        run = folder / f"tt_sample_{number}"
        run.mkdir(parents=True)
        lines = ["avdd_1k             =  4.302537e-05"] + [f"{name} = {value}" for name, value in row.items()]
        (run / "run.log").write_text("\n".join(lines + ["Note: Simulation executed from .control section"]) + "\n")
    return folder


def run(folder, samples, *figures):
    command = [sys.executable, str(SCRIPT), str(folder), "--samples", str(samples)]
    if figures:
        command += ["--figures", *figures]
    return subprocess.run(command, capture_output=True, text=True)


def table(result):
    rows = {}
    for line in result.stdout.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows[cells[0]] = [float(cell) for cell in cells[1:]]
    return rows


# KNOWN ANSWERS

def test_statistics(tmp_path):
    psrr = [80.0, 70.0, 90.0, 100.0]
    write_samples(tmp_path, [{"psrr_db": value} for value in psrr])
    result = run(tmp_path, 4, "psrr_db")
    assert result.returncode == 0, result.stderr
    worst, mean, sigma, lowest, highest = table(result)["psrr_db"]
    assert worst == 70.0 and lowest == 70.0 and highest == 100.0
    assert mean == pytest.approx(85.0)
    assert sigma == pytest.approx(np.std(psrr, ddof=1), rel=1e-3)


@pytest.mark.parametrize("values, expected", [([590.0, 612.0], 612.0), ([612.0, 590.0], 612.0), ([611.0, 588.0], 588.0), ([588.0, 611.0], 588.0)])
def test_worst_common_mode_is_farthest_from_600(tmp_path, values, expected):
    write_samples(tmp_path, [{"vocm_mismatch_mv": value} for value in values])
    assert table(run(tmp_path, 2, "vocm_mismatch_mv"))["vocm_mismatch_mv"][0] == expected


@pytest.mark.parametrize("values, expected", [([-3.0, 2.0], -3.0), ([2.0, -3.0], -3.0), ([3.0, -2.0], 3.0)])
def test_worst_offset_keeps_its_sign(tmp_path, values, expected):
    write_samples(tmp_path, [{"vout_offset_mv": value} for value in values])
    assert table(run(tmp_path, 2, "vout_offset_mv"))["vout_offset_mv"][0] == expected


@pytest.mark.parametrize("values", [[65.0, 61.0], [61.0, 65.0]])
def test_worst_rejection_is_lowest_in_either_order(tmp_path, values):
    write_samples(tmp_path, [{"cmrr_db": value} for value in values])
    assert table(run(tmp_path, 2, "cmrr_db"))["cmrr_db"][0] == 61.0


# BAD INPUT

def test_missing_folder_fails(tmp_path):
    result = run(tmp_path / "absent", 2, "psrr_db")
    assert result.returncode == 1 and "0 sample logs" in result.stderr


def test_wrong_sample_count_fails(tmp_path):
    write_samples(tmp_path, [{"psrr_db": 80.0}, {"psrr_db": 81.0}])
    result = run(tmp_path, 3, "psrr_db")
    assert result.returncode == 1 and "expected 3" in result.stderr


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, [{"psrr_db": 80.0}, {"cmrr_db": 70.0}])
    result = run(tmp_path, 2, "psrr_db")
    assert result.returncode == 1 and "no psrr_db" in result.stderr


@pytest.mark.parametrize("text", ["nan", "12.3.4", "inf"])
def test_garbled_figure_fails(tmp_path, text):
    write_samples(tmp_path, [{"psrr_db": 80.0}, {"psrr_db": text}])
    result = run(tmp_path, 2, "psrr_db")
    assert result.returncode == 1 and "psrr_db" in result.stderr


def test_figure_printed_twice_fails(tmp_path):
    write_samples(tmp_path, [{"psrr_db": 80.0}, {"psrr_db": 81.0}])
    log = tmp_path / "tt_sample_2" / "run.log"
    log.write_text(log.read_text() + "psrr_db = 99\n")
    result = run(tmp_path, 2, "psrr_db")
    assert result.returncode == 1 and "twice" in result.stderr
