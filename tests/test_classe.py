import math

import numpy as np
import pytest

from micawave.classe import LOAD_AMPLITUDE, ORIGIN, PHASE, _switch, ideal_class_e
from micawave.harmonics import WaveformError, fourier


def test_switching_conditions_of_the_textbook_amplifier():
    # I_m sin(phase) = I and I_m cos(phase) = -pi I / 2
    assert LOAD_AMPLITUDE * math.sin(PHASE) == pytest.approx(1.0, abs=1e-12)
    assert LOAD_AMPLITUDE * math.cos(PHASE) == pytest.approx(-math.pi / 2, abs=1e-12)
    assert ORIGIN == pytest.approx(0.5669, abs=1e-4)


def test_supply_and_feed_are_the_means():
    waves = ideal_class_e(8192)
    assert waves.voltage.mean() == pytest.approx(1.0, abs=1e-6)
    # the jump at turn-off costs about one sample of the mean
    assert waves.current.mean() == pytest.approx(-1.0, abs=2 / 8192)


def test_peaks_of_the_textbook_amplifier():
    # peak switch voltage 3.562 V_dc and peak switch current 2.862 I_dc
    waves = ideal_class_e(8192)
    assert waves.voltage.max() == pytest.approx(3.562, abs=1e-3)
    assert -waves.current.min() == pytest.approx(2.862, abs=1e-3)


def test_switch_is_open_for_half_the_cycle():
    waves = ideal_class_e(8192)
    assert np.count_nonzero(waves.voltage > 0) / 8192 == pytest.approx(0.5, abs=2 / 8192)
    assert not np.any((waves.voltage > 1e-9) & (np.abs(waves.current) > 1e-9))


def test_closing_is_at_zero_voltage_and_zero_slope():
    # just before the switch closes the voltage falls as the square of the time left, so a tenth
    # of the time leaves a hundredth of the voltage
    before = [_switch(np.array([2 * math.pi - gap]))[0][0] for gap in (1e-2, 1e-3)]
    assert before[0] > 0
    assert before[0] / before[1] == pytest.approx(100, rel=0.02)


def capacitor_current(waves):
    # w C is 1 / pi for a supply voltage of 1 at a feed current of 1
    return np.gradient(waves.voltage, waves.time, edge_order=2) * waves.period / (2 * math.pi) / math.pi


def test_origin_is_the_rising_zero_of_the_feed_fundamental():
    # the current into the switch and its capacitor is the feed minus the load, in the amplifier sense
    waves = ideal_class_e(4096)
    into_switch_and_capacitor = -waves.current + capacitor_current(waves)
    fundamental = fourier(waves.time, into_switch_and_capacitor, waves.period, harmonics=1).component(1)
    # cos(wt + arg) rises through zero at t = 0 when arg = -pi / 2
    assert np.angle(fundamental) == pytest.approx(-math.pi / 2, abs=5e-3)


def test_fundamental_power_in_equals_dc_power_out():
    # in the rectifier sense the node takes in 1 at the fundamental and gives 1 out at DC
    waves = ideal_class_e(4096)
    into_node = waves.current - capacitor_current(waves)
    voltage = fourier(waves.time, waves.voltage, waves.period, harmonics=1)
    current = fourier(waves.time, into_node, waves.period, harmonics=1)
    assert 0.5 * (voltage.component(1) * np.conj(current.component(1))).real == pytest.approx(1.0, abs=2e-3)
    assert voltage.dc * current.dc == pytest.approx(-1.0, abs=2e-3)


@pytest.mark.parametrize("samples", [1, 0, 2.5, True])
def test_bad_sample_count_fails(samples):
    with pytest.raises(WaveformError, match="number of samples"):
        ideal_class_e(samples)


@pytest.mark.parametrize("period", [0.0, -1.0, float("inf")])
def test_bad_period_fails(period):
    with pytest.raises(WaveformError, match="period"):
        ideal_class_e(64, period)
