import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest
from wrdata import write_wrdata

MODEL = Path(__file__).resolve().parents[1] / "model"
sys.path.insert(0, str(MODEL))
fit = importlib.import_module("fit")
spec = importlib.util.spec_from_file_location("model_bench", MODEL / "bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VT = fit.thermal_voltage(27.0)


def log_sweep(start, stop, per_decade=20):
    decades = np.log10(stop / start)
    return start * 10 ** (np.arange(int(decades * per_decade) + 1) / per_decade)


# OTA

@pytest.mark.parametrize("tz", [0.0, 2e-8, -3e-8])
def test_two_pole_recovered(tz):
    frequency = log_sweep(1, 1e8)
    gain = fit.two_pole(frequency, 19000.0, 95.0, 2.2e6, tz)
    result = fit.fit_ota(frequency, gain)
    assert result["a0"] == pytest.approx(19000.0, rel=1e-3)
    assert result["fp1"] == pytest.approx(95.0, rel=1e-3)
    assert result["fp2"] == pytest.approx(2.2e6, rel=1e-3)
    assert result["tz"] == pytest.approx(tz, abs=1e-10)


def test_two_pole_rejects_a_third_pole():
    frequency = log_sweep(1, 1e8)
    gain = fit.two_pole(frequency, 19000.0, 95.0, 2.2e6, 0.0) / (1 + 1j * frequency / 3e5)
    with pytest.raises(fit.FitError, match="OTA fit"):
        fit.fit_ota(frequency, gain)


def test_two_pole_rejects_a_follower():
    frequency = log_sweep(1, 1e8)
    with pytest.raises(fit.FitError, match="not an amplifier"):
        fit.fit_ota(frequency, fit.two_pole(frequency, 0.9, 1e6, 1e8, 0.0))


def test_input_admittance_recovered():
    frequency = log_sweep(1, 1e8)
    gain = fit.two_pole(frequency, 19000.0, 100.0, 2e6, 0.0)
    omega = 2j * np.pi * frequency
    admittance = omega * (3.8e-12 + 23e-12 / (1 + 1j * frequency / 100.0)) + (1 + gain) / 50e12
    result = fit.fit_input(frequency, admittance, gain, 100.0)
    assert result["cpin"] == pytest.approx(3.8e-12, rel=1e-6)
    assert result["cmiller"] == pytest.approx(23e-12, rel=1e-6)
    assert result["conductance"] == pytest.approx(1 / 50e12, rel=1e-6)


# PSEUDO-RESISTOR

def junction_record(saturation=6e-16, ideality=1.33, series=1.1e3, leak=1.2e-15):
    volts = np.round(np.arange(-1.2, 1.2001, 0.01), 6)
    zero = np.round(np.arange(-0.01, 0.01001, 0.001), 6)
    return (volts, fit.junction_current(volts, saturation, ideality, series, leak, VT),
            zero, fit.junction_current(zero, saturation, ideality, series, leak, VT))


def test_junction_current_obeys_the_law():
    # far below the series drop the current is Is (exp(V/nVt) - 1) plus the leak
    volts = np.array([-0.3, 0.1, 0.2])
    current = fit.junction_current(volts, 1e-15, 1.3, 1e3, 2e-15, VT)
    expected = 1e-15 * (np.exp(volts / (1.3 * VT)) - 1) + 2e-15 * volts
    assert current == pytest.approx(expected, rel=1e-9)
    # strongly on, the series resistance takes the rest: I is within 1 % of (V - Vj)/Rs
    high = fit.junction_current(np.array([1.2]), 1e-15, 1.3, 1e3, 0.0, VT)[0]
    inner = 1.3 * VT * np.log(high / 1e-15 + 1)
    assert high == pytest.approx((1.2 - inner) / 1e3, rel=1e-6)


def test_junction_law_recovered():
    volts, current, zero, zero_current = junction_record()
    result = fit.fit_junction(volts, current, zero, zero_current, VT)
    assert result["is"] == pytest.approx(6e-16, rel=0.01)
    assert result["n"] == pytest.approx(1.33, rel=0.01)
    assert result["rs"] == pytest.approx(1.1e3, rel=0.01)
    assert result["gleak"] == pytest.approx(1.2e-15, rel=0.01)
    r0 = 1 / (6e-16 / (1.33 * VT) + 1.2e-15)
    assert result["r0"] == pytest.approx(r0, rel=0.01)
    assert result["r0_swept"] == pytest.approx(r0, rel=0.01)


def test_junction_rejects_a_swapped_element():
    # the same element turned round: the law has no reverse exponential
    volts, current, zero, zero_current = junction_record()
    with pytest.raises(fit.FitError, match="junction fit"):
        fit.fit_junction(volts, -current[::-1], zero, -zero_current[::-1], VT)


def test_junction_rejects_a_current_of_the_wrong_sign():
    volts, current, zero, zero_current = junction_record()
    with pytest.raises(fit.FitError, match="sign"):
        fit.fit_junction(volts, -current, zero, zero_current, VT)


def test_junction_rejects_a_short_sweep():
    volts, current, zero, zero_current = junction_record()
    keep = volts < 0.3
    with pytest.raises(fit.FitError, match="points from"):
        fit.fit_junction(volts[keep], current[keep], zero, zero_current, VT)


# NOISE

def test_noise_recovered():
    frequency = log_sweep(0.1, 1e4, 10)
    density = np.sqrt(1.2e-15 + 7e-13 / frequency**0.85)
    result = fit.fit_noise(frequency, density)
    assert result["sw"] == pytest.approx(1.2e-15, rel=1e-3)
    assert result["kf"] == pytest.approx(7e-13, rel=1e-3)
    assert result["af"] == pytest.approx(0.85, rel=1e-3)


def test_noise_rejects_a_resonance():
    frequency = log_sweep(0.1, 1e4, 10)
    density = np.sqrt(1.2e-15 + 7e-13 / frequency) * (1 + 5 * np.exp(-((np.log10(frequency) - 2) ** 2) / 0.01))
    with pytest.raises(fit.FitError, match="noise fit"):
        fit.fit_noise(frequency, density)


# OUTPUT LIMIT

def test_limit_from_both_ends():
    vid = np.linspace(-40e-3, 40e-3, 81)
    vod = 1.6 * np.tanh(vid / 2e-3) + 0.2 * (vid > 0)
    assert fit.fit_limit(vid, vod)["vsat"] == pytest.approx(1.7, rel=1e-3)
    assert fit.fit_limit(vid[::-1], vod[::-1])["vsat"] == pytest.approx(1.7, rel=1e-3)


def test_limit_rejects_an_unsaturated_sweep():
    vid = np.linspace(-40e-3, 40e-3, 81)
    with pytest.raises(fit.FitError, match="not limited"):
        fit.fit_limit(vid, 1.6 * np.tanh(vid / 40e-3))


def test_limit_rejects_an_inverted_output():
    vid = np.linspace(-40e-3, 40e-3, 81)
    with pytest.raises(fit.FitError, match="sign"):
        fit.fit_limit(vid, -1.7 * np.tanh(vid / 2e-3))


# CORNERS

def test_corners_of_a_band_pass():
    frequency = log_sweep(1e-4, 1e7)
    low, high = 0.5, 40e3
    s = 1j * frequency
    response = 50 * (s / low) / (1 + s / low) / (1 + s / high)
    gain_db = 20 * np.log10(np.abs(response))
    reference = np.interp(np.log(200.0), np.log(frequency), gain_db)
    lower, upper = fit.corners(frequency, gain_db, reference, 200.0)
    assert lower == pytest.approx(low, rel=0.01)
    assert upper == pytest.approx(high, rel=0.01)


def test_corners_missing_below_the_sweep():
    frequency = log_sweep(1, 1e7)
    gain_db = 20 * np.log10(np.abs(50 / (1 + 1j * frequency / 40e3)))
    lower, upper = fit.corners(frequency, gain_db, gain_db[0], 200.0)
    assert lower is None
    assert upper == pytest.approx(40e3, rel=0.01)


# SIMULATOR OUTPUT

def test_table_missing(tmp_path):
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.read_table(tmp_path / "ota_ac.txt", ["frequency"])


def test_table_empty(tmp_path):
    (tmp_path / "ota_ac.txt").write_text("")
    with pytest.raises(fit.FitError, match="empty"):
        fit.read_table(tmp_path / "ota_ac.txt", ["frequency"])


def test_table_garbled(tmp_path):
    path = write_wrdata(tmp_path / "ota_ac.txt", {"frequency": [1.0, 2.0], "gain_re": [3.0, 4.0]})
    path.write_text(path.read_text().replace("4.00000000e+00", "4.0x0e+00"))
    with pytest.raises(fit.FitError, match="line 3"):
        fit.read_table(path, ["frequency", "gain_re"])


def test_table_wrong_columns(tmp_path):
    path = write_wrdata(tmp_path / "ota_ac.txt", {"frequency": [1.0], "gain": [3.0]})
    with pytest.raises(fit.FitError, match="no column gain_re"):
        fit.read_table(path, ["frequency", "gain_re"])


def test_scalars():
    text = "Doing analysis\nvocm = 6.044e-01\nvsum = 0.6044\nNote: done\n"
    assert fit.read_scalars(text, ["vocm", "vsum"], "ota_ac.sp") == {"vocm": 0.6044, "vsum": 0.6044}


@pytest.mark.parametrize(
    "text, message",
    [
        ("vocm = 0.6\n", "no vsum"),
        ("vocm = 0.6\nvsum = \n", "no vsum"),
        ("vocm = 0.6\nvsum = 0.6x\n", "unreadable vsum"),
        ("vocm = 0.6\nvsum = 0.6\nvsum = 0.6\n", "vsum printed twice"),
        ("vocm = nan\nvsum = 0.6\n", "vocm is not finite"),
    ],
)
def test_scalars_fail(text, message):
    with pytest.raises(fit.FitError, match=message):
        fit.read_scalars(text, ["vocm", "vsum"], "ota_ac.sp")


# BENCH

def test_bench_needs_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_deck_fields(tmp_path):
    run = bench.Run(tmp_path, "/kit/header.spice", "/kit/cells.spice")
    text = run.deck("ota_dc", vsum="0.604400").read_text()
    assert ".include /kit/header.spice" in text
    assert "Vsum sumcm 0 0.604400" in text
    assert "{{" not in text
    with pytest.raises(fit.FitError, match="no value for {{vsum}}"):
        run.deck("ota_dc")


def test_bench_reports_a_failed_simulation(tmp_path):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "broken.sp").write_text("broken\nR1 a 0 1k\nX1 a 0 no_such_subcircuit\n.control\nop\n.endc\n.end\n")
    run = bench.Run(tmp_path, "/kit/header.spice", "/kit/cells.spice", decks)
    with pytest.raises(fit.FitError, match="ngspice failed"):
        run.ngspice("broken")


# RECORDS

def test_return_time_of_a_decay():
    time = np.concatenate([[0.0], np.geomspace(1e-6, 1e3, 4000)])
    event = 1e-3
    signal = np.where(time > event, 1.8 * np.exp(-(time - event) / 20.0), 0.0)
    # 1.8 V decays to 5 mV after 20 ln(360) s
    returned = fit.return_time(time, signal, event, 5e-3)
    assert returned - event == pytest.approx(20 * np.log(1.8 / 5e-3), rel=0.01)


def test_return_time_about_the_level_before_the_event():
    time = np.linspace(0, 10, 10001)
    signal = 0.1 + np.where(time > 1, -0.5 * np.exp(-(time - 1)), 0.0)
    assert fit.return_time(time, signal, 1.0, 5e-3) - 1 == pytest.approx(np.log(100), rel=0.01)


def test_return_time_not_returned():
    time = np.linspace(0, 10, 1001)
    signal = np.where(time > 1, 1.0 - 0.01 * time, 0.0)
    assert fit.return_time(time, signal, 1.0, 5e-3) is None


def test_return_time_needs_the_event_inside():
    time = np.linspace(0, 10, 1001)
    with pytest.raises(fit.FitError, match="before"):
        fit.return_time(time, np.zeros_like(time), 20.0, 5e-3)


def test_record_times_must_increase():
    with pytest.raises(fit.FitError, match="increase"):
        fit.check_record(np.array([0.0, 1.0, 1.0, 2.0]))
