import math

import pytest
from scipy.special import i0

from micawave import bessel
from micawave.bessel import (ModelError, NoSolution, input_power, input_power_closed, load_current,
                             vrec_printed, vrec_resistive, vrec_slope, vrec_two_pmos)

pytestmark = pytest.mark.filterwarnings("error")

VT = 0.02585
I_S0 = 1e-9


def closed_load(amplitude, vrec):
    x = amplitude / VT
    return 2 * I_S0 * (i0(2 * x) - math.exp(vrec / VT) * i0(x))


# EQ 3.7 AGAINST THE QUADRATURE OF EQ 3.6

@pytest.mark.parametrize("amplitude, vrec", [
    (0.1 * VT, -0.01), (0.1 * VT, 0.01), (0.1, -0.2), (0.1, 0.05), (0.1, 0.3),
    (0.3, 0.25), (3.0, 2.8), (3.0, 2.95), (3.0, 3.5),
])
def test_two_pmos_form_matches_the_quadrature(amplitude, vrec):
    current = load_current(amplitude, vrec, I_S0, VT)
    assert current == pytest.approx(closed_load(amplitude, vrec), rel=1e-8)
    if current > 0:
        assert vrec_two_pmos(amplitude, current, I_S0, VT) == pytest.approx(vrec, rel=1e-8)


def test_printed_form_is_the_two_pmos_form_with_i_s0_halved():
    # At Va = 0.1 V the printed form gives 89.707 mV for 10 nA, where the quadrature carries 20 nA
    amplitude, current = 0.1, 10e-9
    printed = vrec_printed(amplitude, current, I_S0, VT)
    assert vrec_printed(amplitude, current, 2 * I_S0, VT) == vrec_two_pmos(amplitude, current, I_S0, VT)
    assert printed == pytest.approx(vrec_two_pmos(amplitude, current, I_S0 / 2, VT), rel=1e-15)
    assert load_current(amplitude, printed, I_S0, VT) == pytest.approx(2 * current, rel=1e-9)
    assert printed == pytest.approx(0.0897069, rel=1e-6)
    assert vrec_two_pmos(amplitude, current, I_S0, VT) == pytest.approx(0.0901023, rel=1e-6)


def test_hand_value_at_x_of_1():
    # I0(2) = 2.2795853 and I0(1) = 1.2660659
    expected = VT * math.log((2 * 2.2795853 - 1) / (2 * 1.2660659))
    assert vrec_two_pmos(VT, 1e-9, 1e-9, VT) == pytest.approx(expected, rel=1e-6)


def test_log_bessel_without_overflow():
    assert bessel.log_i0(600) == pytest.approx(600 - 0.5 * math.log(2 * math.pi * 600), rel=1e-6)
    assert bessel.log_i0(2.0) == pytest.approx(math.log(2.2795853), rel=1e-7)
    assert bessel.log_i0(1e-8) == pytest.approx(2.5e-17, rel=1e-12)
    assert bessel.log_i1(600) == pytest.approx(bessel.log_i0(600), abs=1e-3)
    assert vrec_two_pmos(6.0, 1e-3, I_S0, 0.02) == pytest.approx(5.993064, rel=1e-6)


# CAPACITY

@pytest.mark.parametrize("solve, capacity", [
    (lambda load: vrec_printed(VT, load, I_S0, VT), I_S0 * i0(2.0)),
    (lambda load: vrec_two_pmos(VT, load, I_S0, VT), 2 * I_S0 * i0(2.0)),
    (lambda load: vrec_slope(VT, load, I_S0, VT, 1.4), 2 * I_S0 * i0(2 / 1.4)),
])
def test_no_solution_threshold(solve, capacity):
    vrec = solve(capacity * (1 - 1e-9))
    assert math.isfinite(vrec) and -25 * VT < vrec < -19 * VT
    with pytest.raises(NoSolution, match="reaches the capacity"):
        solve(capacity * (1 + 1e-9))


# SLOPE FACTOR

@pytest.mark.parametrize("amplitude, fraction", [(VT, 0.1), (0.1, 0.5), (0.3, 0.9), (3.0, 0.5)])
def test_slope_form_with_n_of_1_is_the_two_pmos_form(amplitude, fraction):
    current = fraction * 2 * I_S0 * i0(2 * amplitude / VT)
    assert vrec_slope(amplitude, current, I_S0, VT, 1.0) == pytest.approx(
        vrec_two_pmos(amplitude, current, I_S0, VT), rel=1e-9)


@pytest.mark.parametrize("amplitude, current", [(VT, 1e-9), (0.1, 1e-8), (0.3, 1e-6)])
def test_slope_form_returns_its_load_through_the_quadrature(amplitude, current):
    vrec = vrec_slope(amplitude, current, I_S0, VT, 1.4)
    assert load_current(amplitude, vrec, I_S0, VT, 1.4) == pytest.approx(current, rel=1e-9)


@pytest.mark.parametrize("low, high", [(1.2, 1.5), (1.5, 1.2)])
def test_larger_slope_factor_lowers_the_output(low, high):
    outputs = {n: vrec_slope(0.1, 1e-9, I_S0, VT, n) for n in (low, high)}
    assert (outputs[low] > outputs[high]) == (low < high)


# INPUT POWER

@pytest.mark.parametrize("amplitude, vrec", [(0.1 * VT, -0.01), (0.1, -0.2), (0.1, 0.05), (0.3, 0.35), (3.0, 2.9)])
def test_input_power_matches_its_closed_form(amplitude, vrec):
    assert input_power(amplitude, vrec, I_S0, VT) == pytest.approx(
        input_power_closed(amplitude, vrec, I_S0, VT), rel=1e-9)


def test_efficiency_is_below_1_and_approaches_it():
    efficiencies = []
    for amplitude in (0.1, 0.3, 1.0, 3.0):
        current = I_S0 * i0(2 * amplitude / VT)
        vrec = vrec_two_pmos(amplitude, current, I_S0, VT)
        efficiencies.append(current * vrec / input_power(amplitude, vrec, I_S0, VT))
    assert all(0 < low < high < 1 for low, high in zip(efficiencies, efficiencies[1:]))
    assert efficiencies[-1] > 0.99


# RESISTIVE LOAD

@pytest.mark.parametrize("n", [1.0, 1.4])
@pytest.mark.parametrize("amplitude, rload", [(VT, 1e6), (0.1, 1e6), (0.3, 1e3)])
def test_resistive_output_is_the_fixed_point(n, amplitude, rload):
    vrec = vrec_resistive(amplitude, rload, I_S0, VT, n)
    if n == 1:
        expected = vrec_two_pmos(amplitude, vrec / rload, I_S0, VT)
    else:
        expected = vrec_slope(amplitude, vrec / rload, I_S0, VT, n)
    assert vrec == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("low, high", [(1e5, 1e7), (1e7, 1e5)])
def test_larger_load_resistance_raises_the_output(low, high):
    outputs = {rload: vrec_resistive(0.1, rload, I_S0, VT) for rload in (low, high)}
    assert (outputs[low] < outputs[high]) == (low < high)


# BAD INPUTS

@pytest.mark.parametrize("call, name", [
    (lambda: vrec_two_pmos(0, 1e-9, I_S0, VT), "amplitude"),
    (lambda: vrec_printed(-0.1, 1e-9, I_S0, VT), "amplitude"),
    (lambda: load_current(math.nan, 0.1, I_S0, VT), "amplitude"),
    (lambda: input_power("0.1", 0.1, I_S0, VT), "amplitude"),
    (lambda: vrec_two_pmos(0.1, 1e-9, 0, VT), "i_s0"),
    (lambda: vrec_two_pmos(0.1, 1e-9, I_S0, 0), "vt"),
    (lambda: vrec_slope(0.1, 1e-9, I_S0, VT, 0.9), "n"),
    (lambda: vrec_two_pmos(0.1, -1e-9, I_S0, VT), "load_current"),
    (lambda: vrec_resistive(0.1, 0, I_S0, VT), "rload"),
])
def test_bad_inputs_fail(call, name):
    with pytest.raises(ModelError, match=name) as caught:
        call()
    assert not isinstance(caught.value, NoSolution)
