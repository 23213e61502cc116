import cmath
import math

import numpy as np
import pytest

from micawave.network import (LSection, NetworkError, abcd_input_impedance, cascade, input_impedance, l_section,
                              series_abcd, shunt_abcd)

FREQUENCY = 900e6
OMEGA = 2 * math.pi * FREQUENCY
Z0 = 50.0


def parallel_resistance(z_load):
    return 1 / (1 / z_load).real


# HAND-SIZED BENCH MATCH

def test_bench_match_for_the_settled_cell():
    section = l_section(complex(1626, -2671), FREQUENCY)
    assert section.lseries == pytest.approx(48.3e-9, rel=1e-3)
    assert section.cshunt == pytest.approx(272.8e-15, rel=1e-3)


@pytest.mark.parametrize("z_load", [complex(1626, -2671), complex(2900, -1200), complex(900, -3400),
                                    complex(400, 150)])
def test_synthesised_section_presents_the_source_resistance(z_load):
    section = l_section(z_load, FREQUENCY)
    assert section.lseries > 0 and section.cshunt > 0
    assert abs(input_impedance(section, z_load, FREQUENCY) - Z0) <= 1e-6 * Z0


def test_other_source_resistance_and_frequency():
    z_load = complex(1626, -2671)
    section = l_section(z_load, 2.4e9, z0=100.0)
    assert abs(input_impedance(section, z_load, 2.4e9) - 100.0) <= 1e-6 * 100.0


# LIMITS OF THE TOPOLOGY

@pytest.mark.parametrize("reactance", [0.0, 20.0, -20.0], ids=["real", "inductive", "capacitive"])
def test_parallel_resistance_at_the_source_resistance_fails(reactance):
    z_load = complex(40.0, reactance) if reactance else complex(Z0, 0.0)
    assert parallel_resistance(z_load) == pytest.approx(Z0, rel=1e-12)
    with pytest.raises(NetworkError, match="shunt element at the source side"):
        l_section(z_load, FREQUENCY)


@pytest.mark.parametrize("resistance", [40.0, 50.0])
def test_parallel_resistance_just_under_the_source_fails(resistance):
    target = Z0 * (1 - 1e-9)
    reactance = math.sqrt(target * resistance - resistance ** 2) if resistance < target else 0.0
    z_load = complex(min(resistance, target), reactance)
    assert parallel_resistance(z_load) < Z0
    with pytest.raises(NetworkError, match="not above the 50 Ohm source"):
        l_section(z_load, FREQUENCY)


@pytest.mark.parametrize("resistance", [40.0, 50.0])
def test_parallel_resistance_just_over_the_source_passes(resistance):
    # Just above the limit only an inductive or real load leaves room for a shunt capacitor.
    target = Z0 * (1 + 1e-9)
    z_load = complex(resistance, math.sqrt(target * resistance - resistance ** 2))
    assert parallel_resistance(z_load) > Z0
    section = l_section(z_load, FREQUENCY)
    assert abs(input_impedance(section, z_load, FREQUENCY) - Z0) <= 1e-6 * Z0


def shunt_limit_load(share):
    conductance = 1e-3
    limit = math.sqrt(conductance / Z0 - conductance ** 2)
    return 1 / complex(conductance, limit * share)


def test_load_needing_a_shunt_inductor_fails():
    with pytest.raises(NetworkError, match="shunt susceptance of -.*no shunt capacitor"):
        l_section(complex(30, -60), FREQUENCY)


def test_load_just_past_the_shunt_limit_fails():
    with pytest.raises(NetworkError, match="no shunt capacitor"):
        l_section(shunt_limit_load(1 + 1e-6), FREQUENCY)


def test_load_just_inside_the_shunt_limit_passes():
    z_load = shunt_limit_load(1 - 1e-6)
    section = l_section(z_load, FREQUENCY)
    assert 0 < section.cshunt < 1e-15
    assert abs(input_impedance(section, z_load, FREQUENCY) - Z0) <= 1e-6 * Z0


# INPUTS THAT CANNOT BE SIZED

@pytest.mark.parametrize("frequency", [math.nan, math.inf, 0.0, -900e6, "900e6", True])
def test_bad_frequency_fails(frequency):
    with pytest.raises(NetworkError, match="frequency"):
        l_section(complex(1626, -2671), frequency)


@pytest.mark.parametrize("z_load", [complex(math.nan, -2671), complex(1626, math.nan), complex(math.inf, 0),
                                    complex(0, -2671), complex(-1626, -2671), "1626-2671j", None])
def test_bad_load_fails(z_load):
    with pytest.raises(NetworkError, match="load"):
        l_section(z_load, FREQUENCY)


@pytest.mark.parametrize("z0", [math.nan, 0.0, -50.0])
def test_bad_source_resistance_fails(z0):
    with pytest.raises(NetworkError, match="source resistance"):
        l_section(complex(1626, -2671), FREQUENCY, z0=z0)


@pytest.mark.parametrize("section", [LSection(math.nan, 272.8e-15), LSection(48.3e-9, 0.0),
                                     LSection(-48.3e-9, 272.8e-15)])
def test_input_impedance_of_a_bad_section_fails(section):
    with pytest.raises(NetworkError, match="lseries|cshunt"):
        input_impedance(section, complex(1626, -2671), FREQUENCY)


def test_input_impedance_needs_a_section():
    with pytest.raises(NetworkError, match="LSection"):
        input_impedance((48.3e-9, 272.8e-15), complex(1626, -2671), FREQUENCY)


# ABCD MATRICES

def test_cascade_puts_the_first_stage_at_the_source():
    z_load = complex(1626, -2671)
    lseries, cshunt = 48.3e-9, 272.8e-15
    expected = 1j * OMEGA * 2 * lseries + 1 / (1j * OMEGA * cshunt + 1 / z_load)
    section = input_impedance(LSection(lseries, cshunt), z_load, FREQUENCY)
    assert cmath.isclose(section, expected, rel_tol=1e-12)

    reversed_order = cascade(shunt_abcd(1j * OMEGA * cshunt), series_abcd(1j * OMEGA * 2 * lseries))
    assert not cmath.isclose(abcd_input_impedance(reversed_order, z_load), expected, rel_tol=1e-3)


def test_cascade_of_one_stage_is_that_stage():
    stage = series_abcd(complex(3, 4))
    assert np.array_equal(cascade(stage), stage)


def test_parallel_resonance_is_an_open_input():
    with pytest.raises(NetworkError, match="open circuit"):
        abcd_input_impedance(shunt_abcd(0.01j), 100j)


@pytest.mark.parametrize("stages", [(), (np.identity(3),), (np.array([[1, math.nan], [0, 1]]),)])
def test_bad_cascade_fails(stages):
    with pytest.raises(NetworkError):
        cascade(*stages)


@pytest.mark.parametrize("value", [complex(math.nan, 0), complex(0, math.inf), "50"])
def test_bad_element_fails(value):
    with pytest.raises(NetworkError):
        series_abcd(value)
    with pytest.raises(NetworkError):
        shunt_abcd(value)
