import dataclasses
import math

import pytest

from bench_scripts import load
from micawave import instances, ngspice

instance_ac = load("study/instance_ac")

# Off bias puts most of Re(Ygg) through the bulk network (Cgb is large) and still about 12 % through
# RG, so that both a doubled RG and a doubled bulk network leave the tolerance.
CASE = instance_ac.Case("nmos", "tt", 2.5e-6, "off")
TAG = "900meg"
FREQUENCY = instance_ac.FREQUENCIES[TAG]


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("instance_ac") / CASE.label
    result = ngspice.run(instance_ac.deck(CASE), folder, raw=False)
    return result.figures, instance_ac.parse(result.figures, folder)


def deviation(elements, reading):
    model = instance_ac.figures(instance_ac.gate_admittance(elements, FREQUENCY), FREQUENCY)
    spice = instance_ac.figures(reading.admittance[TAG], FREQUENCY)
    return max(abs(model[part] / spice[part] - 1.0) for part in (0, 1))


# NODAL SOLVE

def test_a_gate_resistance_before_one_capacitance_gives_the_series_formula():
    resistance, capacitance, frequency = 1e3, 100e-15, 900e6
    omega = 2 * math.pi * frequency
    spread = 1 + (omega * resistance * capacitance) ** 2
    expected = (resistance * capacitance ** 2 / spread, capacitance / spread)

    pair = [instance_ac.resistor("g", "gp", resistance), instance_ac.capacitor("gp", "s", capacitance)]
    assert instance_ac.figures(instance_ac.gate_admittance(pair, frequency), frequency) == \
        pytest.approx(expected, rel=1e-12)

    # the same capacitance as Cgg of the channel, the bulk network carrying no current
    caps = {name: 0.0 for name in instance_ac.tables.CAPACITANCES}
    caps["cgg"] = capacitance
    network = instances.Network(resistance, 800.0, 800.0, 450.0, 450.0)
    elements = instance_ac.instance_elements(network, instance_ac.Parts(caps, 1e-15, 1e-15))
    assert instance_ac.figures(instance_ac.gate_admittance(elements, frequency), frequency) == \
        pytest.approx(expected, rel=1e-9)


def test_the_drain_current_loads_nothing_with_drain_and_source_grounded():
    caps = {name: 0.0 for name in instance_ac.tables.CAPACITANCES}
    caps.update(cgg=6e-15, cgb=-2.6e-15, cbg=-2.6e-15, cbb=2.6e-15)
    network = instances.Network(40.0, 800.0, 800.0, 450.0, 450.0)
    idle = instance_ac.Parts(caps, 1.7e-15, 0.9e-15)
    driven = dataclasses.replace(idle, gm=1e-3, gds=2e-3, gmb=3e-4)
    assert instance_ac.gate_admittance(instance_ac.instance_elements(network, driven), 900e6) == \
        pytest.approx(instance_ac.gate_admittance(instance_ac.instance_elements(network, idle), 900e6), rel=1e-12)


# AGAINST NGSPICE

def test_the_network_the_kit_stamps_meets_the_reading_and_a_fault_leaves_it(run):
    _, reading = run
    parts = instance_ac.table_parts(CASE)
    network = reading.network
    assert deviation(instance_ac.instance_elements(network, parts), reading) < instance_ac.TOLERANCE

    doubled_gate = dataclasses.replace(network, rg=2 * network.rg)
    doubled_bulk = dataclasses.replace(network, rbulk=2 * network.rbulk, rwell=2 * network.rwell,
                                       rjuns=2 * network.rjuns, rjund=2 * network.rjund)
    for faulty in (doubled_gate, doubled_bulk):
        assert deviation(instance_ac.instance_elements(faulty, parts), reading) > instance_ac.TOLERANCE

    # intrinsic bulk charge on the inner bulk node, RBULK bypassed
    moved = instance_ac.instance_elements(network, parts)
    moved = [instance_ac.channel(parts, ("gp", "d", "bi", "s")) if element.nodes == ("gp", "d", "bp", "s")
             else element for element in moved]
    assert deviation(moved, reading) > instance_ac.TOLERANCE


def test_the_network_the_predictor_reads_meets_the_reading(run):
    _, reading = run
    listed = instances.read(CASE.kind, CASE.corner, CASE.finger)
    found = deviation(instance_ac.instance_elements(listed, instance_ac.table_parts(CASE)), reading)
    assert found < instance_ac.TOLERANCE, (
        f"the network of micawave.instances ({listed}) puts Ygg {100 * found:.0f} % from ngspice, the kit "
        f"stamps {reading.network}")


# BROKEN OUTPUT

def test_a_reading_without_a_figure_fails(run):
    figures, _ = run
    for name in ("ygg_re_900meg", "lp_rbulk", "cgb", "cjs"):
        cut = {key: value for key, value in figures.items() if key != name}
        with pytest.raises(instance_ac.StudyError, match=f"printed no {name}"):
            instance_ac.parse(cut, "cut")


def test_a_garbled_reading_fails(run):
    figures, _ = run
    with pytest.raises(instance_ac.StudyError, match="not finite"):
        instance_ac.parse({**figures, "ygg_im_1meg": math.nan}, "garbled")
    with pytest.raises(instance_ac.StudyError, match="not a lossy capacitance"):
        instance_ac.parse({**figures, "ygg_im_900meg": -figures["ygg_im_900meg"]}, "garbled")
    with pytest.raises(instance_ac.StudyError, match="not a whole number of fingers"):
        instance_ac.parse({**figures, "lp_rg": 1.5 * figures["rg"]}, "garbled")


def test_an_ngspice_run_that_prints_nothing_or_fails_is_an_error(tmp_path, monkeypatch):
    silent = "\n".join(line for line in instance_ac.deck(CASE).splitlines() if not line.startswith("print"))
    monkeypatch.setattr(instance_ac, "deck", lambda case: silent)
    with pytest.raises(instance_ac.StudyError, match="printed no"):
        instance_ac.read_runs([CASE], tmp_path / "silent", workers=1)

    broken = instance_ac.deck(CASE).replace("sg13_hv_nmos w=", "sg13_hv_nmoz w=")
    monkeypatch.setattr(instance_ac, "deck", lambda case: broken)
    with pytest.raises(instance_ac.StudyError, match="an instance reading failed"):
        instance_ac.read_runs([CASE], tmp_path / "broken", workers=1)
