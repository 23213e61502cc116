import math

import numpy as np
import pytest

from micawave.bench import DEVICES, BenchError, rf_figures, terminal_stress
from micawave.steady import SteadyStateError, Waves

FREQUENCY = 900e6
PERIOD = 1 / FREQUENCY
STEPS = 100
CYCLES = 20


def settled_waves(level=2.5, ripple=0.02, amplitude=1.0, current=1e-3, angle=-1.0, cycles=CYCLES):
    time = np.arange(cycles * STEPS + 1) * PERIOD / STEPS
    phase = 2 * math.pi * FREQUENCY * time
    drive = amplitude * np.cos(phase)
    sense = current * np.cos(phase - angle)
    values = {
        "vout": level + ripple * np.cos(2 * phase),
        "rfp": drive, "rfn": -drive,
        "i(vip)": sense, "i(vin)": -sense,
        "xdut.xp": level / 2 + drive, "xdut.xn": level / 2 - drive,
        "xdut.gn1": 0.3 - drive, "xdut.gn2": 0.3 + drive,
        "xdut.gp1": level - 0.3 - drive, "xdut.gp2": level - 0.3 + drive,
    }
    return Waves(time, values)


# PCE, VOUT, RIPPLE AND INPUT IMPEDANCE

def test_pce_and_ripple_against_a_hand_calculation():
    figures = rf_figures(settled_waves(), PERIOD, 10, rload=10e3, available=1e-3)
    # 2.5 V into 10 kOhm is 625 uW of DC power, 62.5 % of 1 mW
    assert figures["pce_pct"] == pytest.approx(62.5, rel=1e-6)
    assert figures["vout_v"] == pytest.approx(2.5, rel=1e-9)
    # 40 mV peak to peak on 2.5 V
    assert figures["ripple_pct"] == pytest.approx(1.6, rel=1e-3)


def test_input_impedance_against_a_hand_calculation():
    figures = rf_figures(settled_waves(), PERIOD, 10, rload=10e3, available=1e-3)
    # 2 V across the inputs over 1 mA at a phase of -1 rad
    assert figures["zin_re_ohm"] == pytest.approx(2000 * math.cos(-1.0), rel=1e-6)
    assert figures["zin_im_ohm"] == pytest.approx(2000 * math.sin(-1.0), rel=1e-6)


def test_ripple_of_the_worst_cycle_is_reported():
    waves = settled_waves(ripple=0.0)
    bump = (waves.time > 15.2 * PERIOD) & (waves.time < 15.4 * PERIOD)
    waves.values["vout"] = waves.values["vout"] + 0.05 * bump
    figures = rf_figures(waves, PERIOD, 10, rload=10e3, available=1e-3)
    assert figures["ripple_pct"] == pytest.approx(100 * 0.05 / 2.5, rel=1e-2)


def test_figures_read_only_the_window():
    waves = settled_waves(ripple=0.0)
    early = waves.time < 5 * PERIOD
    waves.values["vout"] = waves.values["vout"] + 0.5 * early
    figures = rf_figures(waves, PERIOD, 10, rload=10e3, available=1e-3)
    assert figures["ripple_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["vout_v"] == pytest.approx(2.5, rel=1e-9)


def test_window_longer_than_the_run_fails():
    with pytest.raises(SteadyStateError, match="whole cycles"):
        rf_figures(settled_waves(cycles=5), PERIOD, 10, rload=10e3, available=1e-3)


def test_vout_at_or_below_zero_fails():
    with pytest.raises(BenchError, match="vout averages"):
        rf_figures(settled_waves(level=0.0, ripple=0.0), PERIOD, 10, rload=10e3, available=1e-3)


def test_missing_vector_fails():
    waves = settled_waves()
    del waves.values["xdut.gp2"]
    with pytest.raises(BenchError, match="no xdut.gp2"):
        rf_figures(waves, PERIOD, 10, rload=10e3, available=1e-3)


def test_garbled_vector_fails():
    waves = settled_waves()
    waves.values["xdut.gn1"][-3] = math.nan
    with pytest.raises(BenchError, match="not a number"):
        rf_figures(waves, PERIOD, 10, rload=10e3, available=1e-3)


# TERMINAL VOLTAGES

def stresses(gate_drain_n1, bulk_drain_p2):
    """mn1 sees gate_drain_n1 between gate and drain, mp2 sees bulk_drain_p2 from its n-well to its drain."""
    size = 11
    vout = np.full(size, 2.0)
    values = {
        "vout": vout,
        "xdut.xp": np.full(size, 1.0), "xdut.xn": np.full(size, 1.0),
        "xdut.gn1": np.full(size, 1.0), "xdut.gn2": np.full(size, 0.5),
        "xdut.gp1": np.full(size, 1.5), "xdut.gp2": np.full(size, 1.5),
    }
    values["xdut.gn1"][4] = 1.0 - gate_drain_n1
    values["xdut.xn"][7] = 2.0 - bulk_drain_p2
    return values


def test_terminal_stress_picks_the_larger_in_one_order():
    stress, device, pair = terminal_stress(stresses(gate_drain_n1=3.9, bulk_drain_p2=3.4))
    assert (device, pair) == ("mn1", "gd")
    # gn1 at -2.9 V against gnd is 2.9 V, under the 3.9 V to the drain
    assert stress == pytest.approx(3.9)


def test_terminal_stress_picks_the_larger_in_the_other_order():
    stress, device, pair = terminal_stress(stresses(gate_drain_n1=3.4, bulk_drain_p2=3.9))
    assert device == "mp2"
    # xn at -1.9 V is 3.9 V below vout, which is both source and n-well of mp2, so the
    # drain-source pair is named first
    assert pair == "ds"
    assert stress == pytest.approx(3.9)


def test_terminal_stress_covers_every_device_and_pair():
    assert set(DEVICES) == {"mn1", "mn2", "mp1", "mp2"}
    for device, (drain, gate, source, bulk) in DEVICES.items():
        assert gate.startswith("xdut.g")
        assert (source, bulk) == (("0", "0") if device.startswith("mn") else ("vout", "vout"))
