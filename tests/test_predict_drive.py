import math
import subprocess
import sys

import numpy as np
import pytest

from bench_scripts import load
from micawave import ngspice, predict

predict_drive = load("study/predict_drive")

SCRIPT = predict_drive.ROOT / "benches" / "study" / "predict_drive.py"
FREQUENCY = 900e6


def stack_wave(lines, node, time):
    """Sum of the sources of a stack at the given times, walking from node to ground as ngspice would."""
    sources = {}
    for line in lines:
        name, top, bottom, value = line.split(maxsplit=3)
        sources[top] = (bottom, value)
    wave = np.zeros_like(time)
    while node != "0":
        node, value = sources.pop(node)
        if value.startswith("dc "):
            wave = wave + float(value.split()[1])
        else:
            offset, amplitude, frequency, delay, damping, phase = map(float, value[4:-1].split())
            assert (offset, delay, damping) == (0, 0, 0)
            wave = wave + amplitude * np.sin(2 * math.pi * frequency * time + math.radians(phase))
    assert not sources
    return wave


def test_a_sine_stack_gives_the_waveform_of_its_phasors():
    phasors = np.array([0.3, 0.5 - 0.2j, -0.1 + 0.05j])
    time = np.array([0.0, 0.13, 0.5, 0.77]) / FREQUENCY
    lines = predict_drive.sine_stack("Vg", "g", phasors, FREQUENCY)
    angle = 2 * math.pi * FREQUENCY * time
    expected = 0.3 + 0.5 * np.cos(angle) + 0.2 * np.sin(angle) - 0.1 * np.cos(2 * angle) - 0.05 * np.sin(2 * angle)
    assert stack_wave(lines, "g", time) == pytest.approx(expected, abs=1e-9)


def test_a_sine_stack_matches_the_basis_of_the_predictor():
    phasors = np.array([-0.4, 0.45j, 0.01 + 0.02j])
    basis = predict.Basis(2, 16, FREQUENCY)
    time = np.arange(16) / 16 / FREQUENCY
    lines = predict_drive.sine_stack("Vd", "d", phasors, FREQUENCY)
    assert stack_wave(lines, "d", time) == pytest.approx(basis.synthesis @ predict.to_real(phasors), abs=1e-9)


def test_the_period_mean_holds_between_time_points():
    time = np.sort(np.concatenate(([0.0, 1.0], np.random.default_rng(3).uniform(0, 1, 5000))))
    values = np.sin(2 * math.pi * 3 * time) + 2
    assert predict_drive.period_mean(time, values, 0.1234, 0.4567) == pytest.approx(2.0, abs=1e-4)


def test_a_point_missing_from_the_case_file_fails():
    with pytest.raises(predict_drive.DriveError, match="no point at 7 dBm"):
        predict_drive.case_point(7, 1e4)
    with pytest.raises(predict_drive.DriveError, match="no point at -20 dBm into 100000 Ohm at sf_hot"):
        predict_drive.case_point(-20, 1e5, "sf_hot")


def test_a_missing_case_file_fails(tmp_path):
    with pytest.raises(predict_drive.DriveError, match="no case file"):
        predict_drive.case_point(-20, 1e5, path=tmp_path / "absent.toml")


def test_the_command_fails_on_a_point_missing_from_the_case_file():
    finished = subprocess.run([sys.executable, str(SCRIPT), "7", "1e4"], capture_output=True, text=True)
    assert finished.returncode != 0
    assert "no point at 7 dBm" in finished.stderr
    assert finished.stdout == ""


def test_a_failed_ngspice_run_fails(monkeypatch, tmp_path):
    def failing(*arguments, **keywords):
        raise ngspice.SpiceError("ngspice exited with code 1")

    monkeypatch.setattr(ngspice, "run", failing)
    device = predict.Device("mn1", "nmos", "xp", "gn1", "0", 10e-6, 2)
    phasors = np.array([0.1, 0.2j])
    with pytest.raises(predict_drive.DriveError, match="the drive of mn1 failed"):
        predict_drive.ngspice_side(device, phasors, phasors, FREQUENCY, "tt", tmp_path)
