import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from micawave.harmonics import (Deviation, Normalised, WaveformError, dbm_to_watt, deviations, fourier,
                                normalise, read_normalised_table, source_amplitude, waveform_distance, worst)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FIXTURES = os.path.join(ROOT, "tests", "fixtures")

PERIOD = 1 / 900e6


def grid(samples, start=0.0, closed=False):
    points = samples + 1 if closed else samples
    return start + PERIOD * np.arange(points) / samples


def tones(time, dc, components):
    angle = 2 * math.pi * time / PERIOD
    return dc + sum(magnitude * np.cos(k * angle + phase) for k, (magnitude, phase) in components.items())


# SYNTHETIC MULTI-TONE WAVEFORMS

TONE_SETS = {
    "phases_rising": (0.35, {1: (1.0, -2.1), 2: (0.42, -0.3), 3: (0.11, 1.2), 5: (0.023, 2.9)}),
    "phases_falling": (0.35, {1: (1.0, 2.9), 2: (0.42, 1.2), 3: (0.11, -0.3), 5: (0.023, -2.1)}),
    "amplitudes_rising": (-1.7, {1: (0.05, 0.8), 2: (0.3, -1.4), 3: (0.9, 3.0), 4: (2.2, -2.6)}),
}


@pytest.mark.parametrize("name", sorted(TONE_SETS))
@pytest.mark.parametrize("closed", [False, True])
@pytest.mark.parametrize("start_periods", [0.0, 1234.37])
def test_tones_are_reproduced(name, closed, start_periods):
    dc, components = TONE_SETS[name]
    time = grid(64, start=start_periods * PERIOD, closed=closed)
    spectrum = fourier(time, tones(time, dc, components), PERIOD, harmonics=5)
    assert spectrum.dc == pytest.approx(dc, abs=1e-9)
    for k in range(1, 6):
        magnitude, phase = components.get(k, (0.0, 0.0))
        assert abs(spectrum.component(k) - magnitude * np.exp(1j * phase)) < 1e-9, k


def test_magnitude_and_phase_of_each_component():
    time = grid(64)
    spectrum = fourier(time, tones(time, -0.2, {1: (0.8, 3.0), 3: (1.3, -2.5)}), PERIOD, harmonics=3)
    assert spectrum.magnitude(0) == pytest.approx(0.2, abs=1e-12)
    assert spectrum.phase(0) == pytest.approx(math.pi, abs=1e-12)
    assert (spectrum.magnitude(1), spectrum.phase(1)) == pytest.approx((0.8, 3.0), abs=1e-9)
    assert spectrum.magnitude(2) == pytest.approx(0.0, abs=1e-9)
    assert (spectrum.magnitude(3), spectrum.phase(3)) == pytest.approx((1.3, -2.5), abs=1e-9)
    with pytest.raises(WaveformError, match="harmonic 4 was not extracted"):
        spectrum.magnitude(4)


def test_spectrum_evaluates_eq_6():
    dc, components = TONE_SETS["phases_rising"]
    time = grid(64)
    spectrum = fourier(time, tones(time, dc, components), PERIOD)
    later = np.linspace(0, 3 * PERIOD, 301)
    assert np.max(np.abs(spectrum.evaluate(later) - tones(later, dc, components))) < 1e-9


def test_delay_moves_phase_by_k_times_its_angle():
    # a delay of a tenth of a period lags harmonic k by k times 36 degrees
    dc, components = TONE_SETS["phases_falling"]
    time = grid(128)
    first = fourier(time, tones(time, dc, components), PERIOD)
    second = fourier(time, tones(time - PERIOD / 10, dc, components), PERIOD)
    for k in (1, 2, 3, 5):
        assert second.component(k) == pytest.approx(first.component(k) * np.exp(-1j * k * 2 * math.pi / 10),
                                                     abs=1e-9)


def test_normalised_components_are_ratios_to_the_fundamental():
    time = grid(64)
    spectrum = fourier(time, tones(time, 0.5, {1: (2.0, 0.4), 2: (0.5, 1.4)}), PERIOD, harmonics=2)
    normalised = normalise(spectrum)
    assert normalised.dc == pytest.approx(0.25, abs=1e-12)
    assert normalised.ratio(1) == pytest.approx(1.0, abs=1e-12)
    assert abs(normalised.ratio(2)) == pytest.approx(0.25, abs=1e-12)
    assert np.angle(normalised.ratio(2)) == pytest.approx(1.0, abs=1e-12)


def test_zero_fundamental_cannot_be_normalised():
    time = grid(64)
    spectrum = fourier(time, tones(time, 1.0, {2: (0.3, 0.0)}), PERIOD, harmonics=3)
    with pytest.raises(WaveformError, match="fundamental is zero"):
        normalise(spectrum)


# BAD WAVEFORMS

def test_empty_waveform_fails():
    with pytest.raises(WaveformError, match="empty"):
        fourier([], [], PERIOD)


def test_nan_fails():
    time = grid(64)
    values = np.cos(2 * math.pi * time / PERIOD)
    values[17] = np.nan
    with pytest.raises(WaveformError, match="values holds nan at sample 17"):
        fourier(time, values, PERIOD)


def test_infinite_time_fails():
    time = grid(64)
    time[3] = np.inf
    with pytest.raises(WaveformError, match="time holds inf at sample 3"):
        fourier(time, np.zeros(64), PERIOD)


def test_unequal_lengths_fail():
    with pytest.raises(WaveformError, match="64 time points but 63 values"):
        fourier(grid(64), np.zeros(63), PERIOD)


def test_time_going_backwards_fails():
    time = grid(64)
    time[[20, 21]] = time[[21, 20]]
    with pytest.raises(WaveformError, match="time does not increase from sample 20 to 21"):
        fourier(time, np.zeros(64), PERIOD)


def judge_cosine(time, message):
    values = np.cos(2 * math.pi * time / PERIOD)
    if message is None:
        fourier(time, values, PERIOD)
    else:
        with pytest.raises(WaveformError, match=message):
            fourier(time, values, PERIOD)


@pytest.mark.parametrize("share, message", [(0.9e-6, None), (1.1e-6, "not one period"),
                                            (-0.9e-6, None), (-1.1e-6, "not one period")])
def test_span_just_off_one_period(share, message):
    judge_cosine(grid(64) * (1 + share / 64), message)


def test_span_of_one_and_a_half_periods_fails():
    judge_cosine(PERIOD * np.arange(97) / 64, "not one period")


@pytest.mark.parametrize("shift, message", [(0.9e-6, None), (1.1e-6, "not uniform")])
def test_one_sample_just_off_the_grid(shift, message):
    time = grid(64, closed=True)
    time[30] += shift * PERIOD / 64
    judge_cosine(time, message)


def test_fewest_samples_for_the_harmonics():
    time = grid(11)
    fourier(time, np.cos(2 * math.pi * time / PERIOD), PERIOD, harmonics=5)
    time = grid(10)
    with pytest.raises(WaveformError, match="10 samples a period cannot resolve harmonic 5, which needs 11"):
        fourier(time, np.cos(2 * math.pi * time / PERIOD), PERIOD, harmonics=5)


@pytest.mark.parametrize("harmonics", [0, -1, 2.0, True])
def test_bad_harmonic_count_fails(harmonics):
    with pytest.raises(WaveformError, match="positive integer"):
        fourier(grid(64), np.zeros(64), PERIOD, harmonics=harmonics)


@pytest.mark.parametrize("period", [0.0, -PERIOD, float("nan")])
def test_bad_period_fails(period):
    with pytest.raises(WaveformError, match="period"):
        fourier(grid(64), np.zeros(64), period)


# WAVEFORM DISTANCE OF EQ. 28

def test_distance_of_a_ten_percent_amplitude_error():
    # int (1.1 cos - cos)^2 over int cos^2 is 0.1^2 = 0.01, and its root is 0.1
    time = grid(64)
    target = np.cos(2 * math.pi * time / PERIOD + 0.3)
    distance = waveform_distance(time, 1.1 * target, target, PERIOD)
    print(f"energy_ratio = {distance.energy_ratio:.6f}")
    print(f"rms = {distance.rms:.6f}")
    assert distance.energy_ratio == pytest.approx(0.01, rel=1e-12)
    assert distance.rms == pytest.approx(0.1, rel=1e-12)


def test_distance_of_a_shifted_sinusoid():
    # cos(x + d) - cos(x) has amplitude 2 sin(d / 2), so the ratio is 4 sin^2(d / 2) = 2 - 2 cos d
    time = grid(64, closed=True)
    angle = 2 * math.pi * time / PERIOD
    distance = waveform_distance(time, np.cos(angle + 0.2), np.cos(angle), PERIOD)
    assert distance.energy_ratio == pytest.approx(2 - 2 * math.cos(0.2), rel=1e-12)


def test_distance_is_taken_against_the_target():
    time = grid(64)
    target = np.cos(2 * math.pi * time / PERIOD)
    assert waveform_distance(time, 2 * target, target, PERIOD).energy_ratio == pytest.approx(1.0)
    assert waveform_distance(time, target, 2 * target, PERIOD).energy_ratio == pytest.approx(0.25)


def test_distance_to_a_silent_target_fails():
    time = grid(64)
    with pytest.raises(WaveformError, match="no energy"):
        waveform_distance(time, np.ones(64), np.zeros(64), PERIOD)


def test_distance_with_a_nan_fails():
    time = grid(64)
    realised = np.ones(64)
    realised[5] = np.nan
    with pytest.raises(WaveformError, match="values holds nan at sample 5"):
        waveform_distance(time, realised, np.ones(64), PERIOD)


# SOURCE MODEL OF EQ. 4

def test_source_amplitude_at_0_dbm():
    assert dbm_to_watt(0) == pytest.approx(1e-3, rel=1e-12)
    assert dbm_to_watt(-10) == pytest.approx(1e-4, rel=1e-12)
    assert source_amplitude(50, 1e-3) == pytest.approx(math.sqrt(0.4), rel=1e-12)
    assert source_amplitude(50, 0.0) == 0.0


@pytest.mark.parametrize("resistance, power", [(0.0, 1e-3), (-50.0, 1e-3), (float("nan"), 1e-3),
                                               (50.0, -1e-9), (50.0, float("inf"))])
def test_bad_source_fails(resistance, power):
    with pytest.raises(WaveformError):
        source_amplitude(resistance, power)


def test_bad_power_in_dbm_fails():
    with pytest.raises(WaveformError, match="finite number of dBm"):
        dbm_to_watt(float("nan"))


def test_source_delivers_its_available_power_in_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    shutil.copy(os.path.join(CASES, "source_power.sp"), tmp_path)
    available = dbm_to_watt(0)
    (tmp_path / "amplitude.spice").write_text(f".param vsource={source_amplitude(50, available)!r}\n")
    result = subprocess.run(["ngspice", "-b", "source_power.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.search(r"^power_w\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert found, result.stdout + result.stderr
    delivered = float(found.group(1))
    print(f"available_w = {available:.6e}")
    print(f"delivered_w = {delivered:.6e}")
    assert delivered == pytest.approx(available, rel=1e-3)


def test_source_deck_without_its_amplitude_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "source_power.sp"), tmp_path)
    result = subprocess.run(["ngspice", "-b", "source_power.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode != 0
    assert "Could not find include file amplitude.spice" in result.stdout + result.stderr


# PUBLISHED TABLES

def write(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    return path


GOOD_TABLE = "waveform,k,magnitude,phase_rad\nvoltage,0,0.60,\nvoltage,1,1.00,0.00\nvoltage,2,0.54,2.46\n"


def test_table_is_read():
    tables = read_normalised_table(os.path.join(FIXTURES, "table_vi_ideal.csv"))
    assert sorted(tables) == ["current", "voltage"]
    assert tables["voltage"].dc == 0.60
    assert tables["voltage"].ratio(2) == pytest.approx(0.54 * np.exp(2.46j))
    assert tables["current"].ratio(5) == pytest.approx(0.06 * np.exp(1.61j))


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_normalised_table(tmp_path / "absent.csv")


@pytest.mark.parametrize("text, message", [
    ("", "no table"),
    ("waveform,k,magnitude\nvoltage,0,0.60\n", "header"),
    (GOOD_TABLE.replace("0.54,2.46", "0.54;2.46"), "3 fields"),
    (GOOD_TABLE.replace("0.54,2.46", "0.5x,2.46"), "cannot read"),
    (GOOD_TABLE.replace("0.54,2.46", "0.54,"), "not a component"),
    (GOOD_TABLE.replace("0.60,", "0.60,0.1"), "not a component"),
    (GOOD_TABLE.replace("0.54,2.46", "nan,2.46"), "not a component"),
    (GOOD_TABLE + "voltage,2,0.54,2.46\n", "given twice"),
    (GOOD_TABLE + "voltage,4,0.06,2.72\n", "every k from 0 up"),
    (GOOD_TABLE.replace("1.00,0.00", "1.00,0.10"), "must be 1.00/0.00"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(WaveformError, match=message):
        read_normalised_table(write(tmp_path, text))


# COMPARISON WITH A TABLE

def published():
    return Normalised(dc=0.6, ratios=np.array([1.0, 0.5j], dtype=complex))


@pytest.mark.parametrize("error, within", [(0.0999, True), (0.1001, False)])
def test_harmonic_just_inside_and_past_its_bound(error, within):
    measured = Normalised(dc=0.6, ratios=np.array([1.0, 0.5j + error], dtype=complex))
    rows = deviations("voltage", measured, published(), harmonic_bound=0.10, dc_bound=0.05)
    assert rows[2].error == pytest.approx(error)
    assert rows[2].within is within


@pytest.mark.parametrize("dc, within", [(0.6499, True), (-0.6499, True), (0.6501, False), (-0.5499, False)])
def test_dc_ratio_is_compared_by_magnitude(dc, within):
    measured = Normalised(dc=dc, ratios=np.array([1.0, 0.5j], dtype=complex))
    rows = deviations("current", measured, published(), harmonic_bound=0.10, dc_bound=0.05)
    assert rows[0].within is within


def test_too_few_measured_harmonics_fail():
    measured = Normalised(dc=0.6, ratios=np.array([1.0], dtype=complex))
    with pytest.raises(WaveformError, match="1 harmonics measured, the table has 2"):
        deviations("voltage", measured, published(), 0.10, 0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_uses_the_share_of_its_bound(order):
    rows = [Deviation("voltage", 2, 0.06, 0.10), Deviation("voltage", 0, 0.04, 0.05)][::order]
    assert worst(rows).k == 0


def test_worst_of_nothing_fails():
    with pytest.raises(WaveformError):
        worst([])
