import importlib
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
fit = importlib.import_module("fit")
ecg = importlib.import_module("ecg")
records = importlib.import_module("records")


def levels(pwl, times):
    pairs = np.array(pwl.split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(pairs[:, 0]) > 0)
    return np.interp(times, pairs[:, 0], pairs[:, 1])


# RESTORE SEQUENCE

@pytest.mark.parametrize("vdd", [1.62, 1.98])
def test_restore_from_power_on_and_after_the_detection_delay(vdd):
    # high for the first 5 ms, low again until 1 ms after the step at 10 ms, high for 5 ms
    sequence = records.restore_sequence(vdd, 10e-3)
    times = np.array([0.0, 4.99e-3, 5.01e-3, 10.99e-3, 11.01e-3, 15.99e-3, 16.01e-3, 0.5])
    assert levels(sequence, times) == pytest.approx([vdd, vdd, 0, 0, vdd, vdd, 0, 0])


def test_restore_follows_the_step():
    sequence = records.restore_sequence(1.8, 30e-3)
    assert levels(sequence, [30.99e-3, 31.01e-3, 35.99e-3, 36.01e-3]) == pytest.approx([0, 1.8, 1.8, 0])


def step_record(decay):
    # back from 1 V exponentially from the restore's start, 1 ms after the step
    time = np.linspace(0.0, 0.1, 100001)
    start = records.STEP_AT_S + records.RESTORE_DELAY_S
    away = np.where(time < records.STEP_AT_S, 0.0, 1.0) * np.exp(-np.maximum(time - start, 0.0) / decay)
    return {"time": time, "vod": 2e-3 + away}


def test_step_return_counts_to_the_release():
    # back within 5 mV 0.5 ms after the restore's start, long before its end
    assert records.step_return(step_record(0.1e-3), "up", "model") == pytest.approx(6.0005e-3, abs=2e-6)


@pytest.mark.parametrize("decay", [1.2e-3, 1.5e-3])
def test_step_return_after_the_release(decay):
    expected = records.RESTORE_DELAY_S + decay * np.log(1.0 / (records.RETURN_BAND * records.FULL_SCALE_V))
    assert expected > 6.5e-3
    assert records.step_return(step_record(decay), "up", "model") == pytest.approx(expected, abs=2e-6)


@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_electrode_steps_once(offset):
    step = records.electrode_step(offset, 10e-3)
    assert levels(step, [0.0, 9.99e-3, 10.02e-3, 1.0]) == pytest.approx([0, 0, offset, offset])


# STEP RECORD

@pytest.mark.parametrize("order", [1, -1])
def test_across_range_takes_both_elements(order):
    low = np.array([-0.2, -1.45, 0.1])
    high = np.array([0.1, 0.59, 0.0])
    first, second = (low, high)[::order]
    assert records.across_range({"acrossp": first, "acrossn": second}, 2.0) == (-1.45, 0.59)


@pytest.mark.parametrize("value", [-2.01, 2.01])
def test_across_range_stops_past_the_sweep(value):
    with pytest.raises(fit.FitError, match="past the"):
        records.across_range({"acrossp": np.array([0.0, value]), "acrossn": np.zeros(2)}, 2.0)


# ECG FIDELITY

def ideal(corner_hz, gain):
    grid, signal = ecg.record(2.0, 1e-3)
    time = np.linspace(0, 2.0, 7001)
    joined = np.union1d(grid, time)
    output = gain * fit.highpass(joined, np.interp(joined, grid, signal), corner_hz)
    return grid, signal, time, np.interp(time, joined, output)


def test_fidelity_of_an_ideal_channel_is_zero():
    grid, signal, time, output = ideal(0.75, 49.8)
    rms, peak = records.fidelity(time, output, grid, signal, 49.8, 0.75)
    assert rms < 1e-12 and peak < 1e-12


def test_fidelity_sees_a_gain_error():
    grid, signal, time, output = ideal(0.75, 49.8)
    rms, peak = records.fidelity(time, 1.01 * output, grid, signal, 49.8, 0.75)
    assert rms == pytest.approx(0.01 * np.sqrt(np.mean(output**2)), rel=1e-6)
    assert peak == pytest.approx(0.01 * np.abs(output).max(), rel=1e-6)


def test_fidelity_sees_a_corner_error():
    grid, signal, time, output = ideal(0.75, 49.8)
    right, _ = records.fidelity(time, output, grid, signal, 49.8, 0.75)
    wrong, _ = records.fidelity(time, output, grid, signal, 49.8, 1.5)
    assert right < 1e-12 < 1e-4 < wrong


def test_fidelity_needs_the_input_over_the_record():
    grid, signal, time, output = ideal(0.75, 49.8)
    with pytest.raises(fit.FitError, match="runs past"):
        records.fidelity(time + 0.1, output, grid, signal, 49.8, 0.75)
