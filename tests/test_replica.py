import math

import numpy as np
import pytest

from micawave import ngspice, replica
from micawave.replica import ReplicaError, read, resistance, slope_factor, thermal_voltage

CASES = replica.ROOT / "tests" / "cases"


def sweep(n, temperature=27.0, start=0.0, stop=0.6, step=1e-3, offset=1e-15):
    vgs = np.arange(start, stop + step / 2, step)
    return vgs, offset * np.exp(vgs / (n * thermal_voltage(temperature)))


def write_table(path, rows=None):
    rows = rows or {corner: replica.row(setting.temp, 1.3, 1.5) for corner, setting in ngspice.CORNERS.items()}
    path.write_text(replica.table_text(rows))
    return path


# FIT

def test_fit_returns_the_slope_of_a_synthetic_exponential():
    # Vt at 27 C is 25.865 mV, so n = 1.4 gives 36.2 mV a neper
    assert thermal_voltage(27) == pytest.approx(0.025865, abs=1e-6)
    vgs, current = sweep(1.4)
    assert slope_factor(vgs, current, 27) == pytest.approx(1.4, rel=1e-9)
    vgs, current = sweep(1.6, temperature=-40)
    assert slope_factor(vgs, current, -40) == pytest.approx(1.6, rel=1e-9)


def test_fit_reads_the_window_alone():
    vgs, current = sweep(1.4)
    bent = np.where(current > 10 * replica.WINDOW[1], current * (1 + (current / replica.WINDOW[1]) ** 0.5), current)
    assert slope_factor(vgs, bent, 27) == pytest.approx(1.4, rel=1e-9)


def test_window_just_past_the_end_of_the_sweep_fails():
    vgs, current = sweep(1.4)
    last = np.searchsorted(current, replica.WINDOW[1])
    assert slope_factor(vgs[:last + 1], current[:last + 1], 27) == pytest.approx(1.4, rel=1e-9)
    with pytest.raises(ReplicaError, match="does not cover the window"):
        slope_factor(vgs[:last], current[:last], 27)
    first = np.searchsorted(current, replica.WINDOW[0]) - 1
    assert slope_factor(vgs[first:], current[first:], 27) == pytest.approx(1.4, rel=1e-9)
    with pytest.raises(ReplicaError, match="does not cover the window"):
        slope_factor(vgs[first + 1:], current[first + 1:], 27)


def test_too_few_points_in_the_window_fail():
    # 1.4 Vt ln 10 is 83.4 mV a decade, so a step of 83.4 mV / 9.5 leaves exactly ten points inside
    decade = 1.4 * thermal_voltage(27) * math.log(10)
    vgs, current = sweep(1.4, step=decade / 9.5)
    assert slope_factor(vgs, current, 27) == pytest.approx(1.4, rel=1e-9)
    vgs, current = sweep(1.4, step=decade / 8.5)
    with pytest.raises(ReplicaError, match="9 points lie between"):
        slope_factor(vgs, current, 27)


def test_garbled_sweeps_fail():
    vgs, current = sweep(1.4)
    with pytest.raises(ReplicaError, match="empty"):
        slope_factor([], [], 27)
    with pytest.raises(ReplicaError, match="not numbers"):
        slope_factor(["a"] * len(vgs), current, 27)
    with pytest.raises(ReplicaError, match="not finite"):
        slope_factor(vgs, np.where(vgs > 0.3, np.nan, current), 27)
    with pytest.raises(ReplicaError, match="currents"):
        slope_factor(vgs, current[:-1], 27)
    with pytest.raises(ReplicaError, match="no temperature"):
        slope_factor(vgs, current, -300)


def test_non_monotonic_sweeps_fail():
    vgs, current = sweep(1.4)
    with pytest.raises(ReplicaError, match="does not rise at every step"):
        slope_factor(vgs[::-1], current[::-1], 27)
    inside = np.flatnonzero((current > replica.WINDOW[0]) & (current < replica.WINDOW[1]))
    kinked = current.copy()
    kinked[inside[5]] = kinked[inside[3]]
    with pytest.raises(ReplicaError, match="monotonically"):
        slope_factor(vgs, kinked, 27)


# TABLE

def test_table_round_trip_and_the_hand_resistance(tmp_path):
    path = write_table(tmp_path / "replica.toml")
    table = read(path)
    assert set(table) == set(ngspice.CORNERS)
    # 1.3 x 25.865 mV / 150 nA and 1.5 x 20.091 mV / 150 nA
    assert resistance("tt", "nmos", path) == pytest.approx(224.16e3, rel=1e-4)
    assert resistance("ss_cold", "pmos", path) == pytest.approx(200.91e3, rel=1e-4)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ReplicaError, match="no replica table"):
        read(tmp_path / "absent.toml")


def test_table_without_a_corner_fails(tmp_path):
    rows = {corner: replica.row(setting.temp, 1.3, 1.5) for corner, setting in ngspice.CORNERS.items()
            if corner != "fs_cold"}
    with pytest.raises(ReplicaError, match="no corner fs_cold"):
        read(write_table(tmp_path / "replica.toml", rows))


@pytest.mark.parametrize("old, new, message", [
    ("n_pmos = 1.5\n", "n_pmos = 'x'\n", "not a finite number"),
    ("n_pmos = 1.5\n", "n_pmos = nan\n", "not a finite number"),
    ("n_pmos = 1.5\n", "n_pmos = 3.0\n", "disagrees with n Vt / I"),
    ("n_pmos = 1.5\n", "n_pmos =\n", "not TOML"),
    ("temperature_c = 27.0", "temperature_c = 25.0", "the corner at 27 C"),
    ("current_a = 1.5e-07", "current_a = 1e-07", "made for"),
    ("[tt]", "[hot]\n[tt]", "unknown entries hot"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    path = tmp_path / "replica.toml"
    text = write_table(path).read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ReplicaError, match=message):
        read(path)


def test_unknown_corner_and_device_fail(tmp_path):
    path = write_table(tmp_path / "replica.toml")
    with pytest.raises(ReplicaError, match="unknown corner 'hot'"):
        resistance("hot", "nmos", path)
    with pytest.raises(ReplicaError, match="no replica device 'nfet'"):
        resistance("tt", "nfet", path)


# AGAINST A SECOND SIMULATION

def test_table_resistance_against_a_wide_diode_at_150_na(tmp_path):
    # The small-signal resistance of the wide diode must match n Vt / I within 5 %, which a factor
    # of 2 or the PMOS figure (15 % higher at tt) would break.
    result = ngspice.run((CASES / "replica_wide.sp").read_text(), tmp_path,
                         files={"corner.spi": "\n".join(ngspice.corner_lines("tt")) + "\n"})
    simulated = float(abs(result.plot("AC Analysis")["v(d)"][0]))
    table = resistance("tt", "nmos")
    print(f"r_diode_ohm = {simulated:.6g}\nr_table_ohm = {table:.6g}")
    assert simulated == pytest.approx(table, rel=0.05)
