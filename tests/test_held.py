from pathlib import Path

import pytest

from micawave import bench, held
from micawave.settings import SCHEMATIC

# One gate behind its Rg, a filter node and the bias resistance, on each side
RB, RG = 1e6, 220e3


def network():
    return held.Network([("bn", "filter_n", RB), ("filter_n", "gate_n", RG), ("bp", "filter_p", RB),
                         ("filter_p", "gate_p", RG)], {"bn": ("0", 0.4), "bp": ("vout", -0.4)})


def test_the_levels_of_a_gate_and_its_filter_node_by_hand():
    # A gate that draws 2 nA drops it across both resistances below its bias, and the PMOS bias hangs
    # from vout
    levels = network().levels({"gate_n": 2e-9, "gate_p": -3e-9}, 2.0)
    assert levels["filter_n"] == pytest.approx(0.4 - 2e-9 * RB, abs=1e-12)
    assert levels["gate_n"] == pytest.approx(0.4 - 2e-9 * (RB + RG), abs=1e-12)
    assert levels["filter_p"] == pytest.approx(2.0 - 0.4 + 3e-9 * RB, abs=1e-12)
    assert levels["gate_p"] == pytest.approx(2.0 - 0.4 + 3e-9 * (RB + RG), abs=1e-12)


def test_two_gates_on_one_bias_resistance_share_its_drop():
    shared = held.Network([("bn", "vbn", RB), ("vbn", "g1", RG), ("vbn", "g2", RG)], {"bn": ("0", 0.4)})
    levels = shared.levels({"g1": 1e-9, "g2": 3e-9}, 2.0)
    assert levels["vbn"] == pytest.approx(0.4 - 4e-9 * RB, abs=1e-12)
    assert levels["g1"] - levels["g2"] == pytest.approx(2e-9 * RG, abs=1e-12)


@pytest.mark.parametrize("resistors, fixed, draws, message", [
    ([("a", "b", RB)], {}, {"b": 1e-9}, "floats"),
    ([("bn", "g", -RG)], {"bn": ("0", 0.4)}, {"g": 1e-9}, "a resistance of"),
    ([("bn", "g", RG)], {"bn": ("0", 0.4)}, {"bn": 1e-9}, "bn is not a free node"),
])
def test_a_network_that_cannot_be_solved_fails(resistors, fixed, draws, message):
    with pytest.raises(held.HeldError, match=message):
        held.Network(resistors, fixed).levels(draws, 2.0)


def test_the_setup_holds_every_node_through_its_filter_and_runs_no_analysis(tmp_path):
    rf = bench.RfBench(netlist=tmp_path / "cell.spice", folder=tmp_path, power_dbm=-10.0, rload=100e3,
                       lseries=120e-9, cshunt=50e-15, replica_n=230e3, replica_p=265e3)
    holds = [held.Hold("vout", 5e-12, 1.9), held.Hold("xdut.gp1", 0.5e-12, 1.5)]
    text, step = held.setup_text(rf, holds, {"vout": 1.9})
    assert step == pytest.approx(rf.period / rf.steps_per_cycle)
    assert ".tran" not in text and "Ghold_xdut_gp1 xdut.gp1 0 sensed2_xdut_gp1 level_xdut_gp1" in text
    assert text.count("Esense") == 4 and "Vlevel_vout level_vout 0 dc 1.9" in text
    # A hold pulls its node over HOLD_CYCLES against its capacitance
    assert holds[1].conductance(rf.period) * held.HOLD_CYCLES * rf.period == pytest.approx(0.5e-12)
    filter_farad = float(next(line for line in text.splitlines() if line.startswith("Csense1_vout")).split()[-1])
    assert filter_farad * held.FILTER_OHM == pytest.approx(held.FILTER_CYCLES * rf.period, rel=1e-6)


def test_a_start_past_its_cycle_limit_fails_with_its_history(tmp_path, monkeypatch):
    monkeypatch.setattr(held, "LIMIT_CYCLES", 80)
    rf = bench.RfBench(netlist=SCHEMATIC, folder=tmp_path, power_dbm=-10.0, rload=100e3, lseries=127e-9,
                       cshunt=17e-15)
    with pytest.raises(held.HeldError, match="after 80 cycles") as caught:
        held.settle(rf, 1.9, Path(rf.deck).read_text(), SCHEMATIC, tmp_path, rf.corner_text())
    assert len(caught.value.history) == 2 and caught.value.history[0].startswith("held window at 60 cycles")
