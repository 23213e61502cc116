import math
import os

import numpy as np
import pytest

from micawave.steady import (DRIFT_LIMIT, SHORTEST_WINDOW, Figure, Node, SteadyStateError, Verdict,
                             Waves, WindowError, judge, line_fit, read_slow_nodes, restart_starts, secant, settle,
                             slow_mode, storage_current)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NOTE = os.path.join(ROOT, "doc", "rfdc_rect.md")

PERIOD = 1 / 900e6
POINTS = 100  # a cycle, as the rf bench writes them
BIAS = 0.3
WINDOW = 100


def flat(value):
    return lambda n: np.full_like(n, value)


def run(cycles, vout_mean, amplitude=None, filter_mean=None, odd_noise=0.0, mean_noise=0.0, seed=1):
    """A balanced rectifier run: vout with even ripple, antiphase inputs, gates that follow them."""
    amplitude = amplitude or flat(1.2)
    n = np.arange(cycles * POINTS + 1) / POINTS
    angle = 2 * math.pi * n
    cycle = np.minimum(np.floor(n).astype(int), cycles - 1)
    generator = np.random.default_rng(seed)

    level = vout_mean(n)
    vout = level + 0.02 * np.cos(2 * angle + 0.4) + 0.004 * np.cos(4 * angle - 1.1)
    if odd_noise:
        for k in (1, 3, 5):
            noise = odd_noise * generator.standard_normal((cycles, 2))
            vout = vout + amplitude(n) * (noise[cycle, 0] * np.cos(k * angle) + noise[cycle, 1] * np.sin(k * angle))
    swing = amplitude(n)
    rfp = swing * (np.cos(angle) + 0.06 * np.cos(3 * angle + 0.2))
    waves = {
        "vout": vout,
        "rfp": rfp,
        "rfn": -rfp,
        "gn": BIAS - 0.9 * swing * np.cos(angle),
        "gp": level - BIAS - 0.9 * swing * np.cos(angle),
    }
    if filter_mean is not None:
        offsets = mean_noise * generator.standard_normal(cycles)
        waves["filter"] = filter_mean(n) + offsets[cycle] + 1e-4 * np.cos(2 * angle)
    return n * PERIOD, waves


def nodes(tau, filter_tau=None):
    followed = [Node("vout", "mean", tau), Node("rfp", "fundamental"), Node("rfn", "fundamental"),
                Node("gn", "fundamental", tau), Node("gp", "fundamental", tau)]
    if filter_tau is not None:
        followed.append(Node("filter", None, filter_tau))
    return followed


def expect_refused(case, verdict):
    if verdict.settled:
        print(f"refused case accepted: {case}")
    assert not verdict.settled, case


def expect_accepted(case, verdict):
    if not verdict.settled:
        print(f"accepted case refused: {case}")
    assert verdict.settled, case


# ACCEPTED AND REFUSED RUNS

def test_settled_exponential_tail_is_accepted():
    time, waves = run(600, lambda n: 2.0 * (1 - 0.05 * np.exp(-n / 40)))
    verdict = judge(time, waves, PERIOD, nodes(40), WINDOW)
    print("\n".join(verdict.lines()))
    expect_accepted("settled exponential tail", verdict)


def test_slow_tail_changing_little_per_cycle_is_refused():
    # 1 % from its end on a 1000-cycle mode: under 1e-4 of vout a cycle, 10 mV still to come
    time, waves = run(300, lambda n: 1.0 * (1 - 0.01 * np.exp(-n / 1000)))
    verdict = judge(time, waves, PERIOD, nodes(1000), WINDOW)
    expect_refused("slow tail 1 % from its end", verdict)
    slope, _ = line_fit(np.array([1 - 0.01 * math.exp(-(n + 0.5) / 1000) for n in range(200, 300)]))
    assert slope < 1e-4 * 0.99
    assert all(figure.passed for figure in verdict.harmonics)
    drift = next(figure for figure in verdict.drifts if figure.name == "vout mean")
    assert drift.value == pytest.approx(0.01 * math.exp(-250 / 1000), rel=0.01)


@pytest.mark.parametrize("offset, settled", [(20e-3, False), (0.5e-3, True)])
def test_bias_filter_node_bounded_by_its_own_time_constant(offset, settled):
    # S3: a 1000-cycle filter node with 0.2 uV of noise on each cycle mean, vout at 1 V
    time, waves = run(300, flat(1.0), filter_mean=lambda n: 0.6 - offset * np.exp(-n / 1000), mean_noise=0.2e-6)
    verdict = judge(time, waves, PERIOD, nodes(100, filter_tau=1000), WINDOW)
    if settled:
        expect_accepted(f"filter node {offset * 1e3:g} mV from its end", verdict)
    else:
        expect_refused(f"filter node {offset * 1e3:g} mV from its end", verdict)
    drift = next(figure for figure in verdict.drifts if figure.name == "filter mean")
    assert drift.value == pytest.approx(offset * math.exp(-250 / 1000) / 1.0, rel=0.02)


def tail_at(share):
    """A vout tail on a 200-cycle mode whose drift bound is share of DRIFT_LIMIT."""
    tau, level = 200, 2.0
    # exact cycle means of exp(-n / tau) over the window, fitted by hand with polyfit
    cycles = np.arange(200, 300)
    means = tau * (1 - math.exp(-1 / tau)) * np.exp(-cycles / tau)
    slope = -np.polyfit(cycles, means, 1)[0]
    bound = share * DRIFT_LIMIT
    amplitude = bound * level / (tau * slope + bound * means.mean())
    return run(300, lambda n: level - amplitude * np.exp(-n / tau)), tau


@pytest.mark.parametrize("share, settled", [(0.995, True), (1.005, False)])
def test_drift_bound_just_inside_and_just_outside(share, settled):
    (time, waves), tau = tail_at(share)
    verdict = judge(time, waves, PERIOD, nodes(tau), WINDOW)
    if settled:
        expect_accepted(f"drift at {share} of the bound", verdict)
    else:
        expect_refused(f"drift at {share} of the bound", verdict)
    drift = next(figure for figure in verdict.drifts if figure.name == "vout mean")
    assert drift.value == pytest.approx(share * DRIFT_LIMIT, rel=5e-4)


def test_balanced_run_with_odd_harmonics_at_solver_noise_is_accepted():
    # R1: harmonics 1, 3 and 5 of vout are noise at 1e-8 of the input fundamental
    time, waves = run(300, flat(2.0), odd_noise=1e-8)
    verdict = judge(time, waves, PERIOD, nodes(100), WINDOW)
    change = [figure for figure in verdict.harmonics if figure.name == "vout h1"][0]
    print(f"vout_h1_change = {change.value:.3e} of the vout mean a cycle")
    expect_accepted("balanced run with odd harmonics at noise", verdict)


def test_growing_fundamental_under_a_flat_mean_is_refused():
    growth = 3e-4  # of the fundamental, a cycle
    time, waves = run(300, flat(2.0), amplitude=lambda n: 1.0 + growth * n)
    verdict = judge(time, waves, PERIOD, nodes(100), WINDOW)
    expect_refused("fundamental still growing", verdict)
    figure = next(figure for figure in verdict.harmonics if figure.name == "rfp h1")
    assert figure.value == pytest.approx(growth / (1 + growth * 250), rel=0.01)
    assert all(figure.passed for figure in verdict.drifts)


def test_restart_half_a_percent_off_on_a_100_cycle_mode():
    # C2: with the mode's own time constant the final run settles in a few hundred cycles,
    # while a 1000-cycle bound for the same tail takes several times as long
    def cycles_needed(tau_bound):
        for cycles in range(40, 4001, 20):
            time, waves = run(cycles, lambda n: 2.0 * (1 + 0.005 * np.exp(-n / 100)))
            if judge(time, waves, PERIOD, nodes(tau_bound), cycles // 2).settled:
                return cycles
        return None

    own = cycles_needed(100)
    slowest = cycles_needed(1000)
    print(f"c2_cycles_own_mode = {own}")
    print(f"c2_cycles_slowest_mode = {slowest}")
    assert own is not None and 100 <= own <= 400
    assert slowest is not None and slowest > 2 * own


# INPUTS THAT CANNOT BE JUDGED

def test_nan_fails():
    time, waves = run(200, flat(2.0))
    waves["gp"][1234] = np.nan
    with pytest.raises(SteadyStateError, match="gp holds nan at point 1234"):
        judge(time, waves, PERIOD, nodes(100), WINDOW)


def test_empty_run_fails():
    with pytest.raises(SteadyStateError, match="no time points"):
        judge(np.array([]), {name: np.array([]) for name in ("vout", "rfp", "rfn", "gn", "gp")}, PERIOD,
              nodes(100), WINDOW)


def test_time_going_backwards_fails():
    time, waves = run(200, flat(2.0))
    time[500], time[501] = time[501], time[500]
    with pytest.raises(SteadyStateError, match="time goes backwards from point 500"):
        judge(time, waves, PERIOD, nodes(100), WINDOW)
    time[501] = time[500]
    with pytest.raises(SteadyStateError, match="time stands still from point 500"):
        judge(time, waves, PERIOD, nodes(100), WINDOW)


def test_window_longer_than_the_run_fails():
    time, waves = run(80, flat(2.0))
    with pytest.raises(WindowError, match="80 whole cycles, fewer than the window of 100"):
        judge(time, waves, PERIOD, nodes(100), WINDOW)


def test_window_shorter_than_the_noise_rule_allows_fails():
    # 5 uV of noise on the cycle means of a 1000-cycle filter node: 12 cycles leave slope
    # noise times tau near 5 uV x 1000 x sqrt(12 / 1716) = 0.42 mV, a fifth of the 2 mV bound
    time, waves = run(40, flat(1.0), filter_mean=flat(0.6), mean_noise=5e-6, seed=3)
    with pytest.raises(WindowError, match="cannot resolve the drift of filter mean"):
        judge(time, waves, PERIOD, nodes(100, filter_tau=1000), 12)
    with pytest.raises(WindowError, match="too short"):
        judge(time, waves, PERIOD, nodes(100, filter_tau=1000), SHORTEST_WINDOW - 1)


def test_missing_node_and_missing_vout_fail():
    time, waves = run(200, flat(2.0))
    del waves["gn"]
    with pytest.raises(SteadyStateError, match="holds no gn"):
        judge(time, waves, PERIOD, nodes(100), WINDOW)
    with pytest.raises(SteadyStateError, match="vout is not followed"):
        judge(time, waves, PERIOD, [Node("rfp", "fundamental")], WINDOW)


def test_node_needs_a_known_scale_and_a_positive_time_constant():
    with pytest.raises(SteadyStateError, match="scale"):
        Node("vout", "peak", 100)
    with pytest.raises(SteadyStateError, match="positive number of cycles"):
        Node("vout", "mean", 0)


def test_worst_figure_is_found_in_either_order():
    small, large = Figure("a", 1e-5, 1e-4), Figure("b", 3e-3, 2e-3)
    for figures in ([small, large], [large, small]):
        verdict = Verdict(settled=False, cycles=200, window=100, vout=2.0, drifts=list(figures))
        assert verdict.worst(verdict.drifts) is large
        assert verdict.failures() == [large]


# SLOW-NODE TABLE

def test_slow_node_table_of_the_rfdc_rect_note():
    table = read_slow_nodes(NOTE)
    tt = slow_mode(table, "Rg with Cy", "tt", 900e6)
    cold = slow_mode(table, "Rg with Cy", "ss_cold", 900e6)
    assert 90 < tt < 110
    assert cold / tt == pytest.approx(1.6, rel=0.05)
    assert slow_mode(table, "Rg with Cy", "tt", 450e6) == pytest.approx(tt / 2)


def test_missing_slow_node_table_fails(tmp_path):
    with pytest.raises(SteadyStateError, match="no design note"):
        read_slow_nodes(tmp_path / "absent.md")
    note = tmp_path / "cell.md"
    note.write_text("# cell\n\n## Layout\n\nNo table here.\n")
    with pytest.raises(SteadyStateError, match="no section Slow nodes"):
        read_slow_nodes(note)
    note.write_text("# cell\n\n## Slow nodes\n\nNot written yet.\n")
    with pytest.raises(SteadyStateError, match="holds no table"):
        read_slow_nodes(note)


def test_garbled_slow_node_table_fails(tmp_path):
    note = tmp_path / "cell.md"
    header = "| Mode | Nodes | tt | ss_cold | ff_hot | sf_hot | fs_cold |\n|---|---|---|---|---|---|---|\n"
    note.write_text("## Slow nodes\n\n" + header + "| Rg with Cy | `g` | 99 | fast | 58 | 86 | 115 |\n")
    with pytest.raises(SteadyStateError, match="cannot read 'fast' as cycles at ss_cold"):
        read_slow_nodes(note)
    note.write_text("## Slow nodes\n\n| Mode | Nodes | tt |\n|---|---|---|\n| Rg with Cy | `g` | 99 |\n")
    with pytest.raises(SteadyStateError, match="needs the columns"):
        read_slow_nodes(note)
    note.write_text("## Slow nodes\n\n" + header + "| Rg with Cy | `g` | 99 | 158 | 58 | 86 | 115 |\n")
    with pytest.raises(SteadyStateError, match="no mode 'filter'"):
        slow_mode(read_slow_nodes(note), "filter", "tt", 900e6)


# ACCELERATED START

def test_secant_finds_the_zero_of_a_line_in_either_order():
    line = [(2.0, 30e-6), (2.6, -6e-6)]  # zero at 2.5 V
    assert secant(*line) == pytest.approx(2.5)
    assert secant(*reversed(line)) == pytest.approx(2.5)
    with pytest.raises(SteadyStateError, match="equal points"):
        secant((2.0, 1e-6), (2.0, 1e-6))
    with pytest.raises(SteadyStateError, match="secant puts vout at"):
        secant((1.0, 1e-6), (2.0, 2e-6))


def test_storage_current_against_a_hand_calculation():
    # vout rising 1 mV a cycle into 5 pF is 5 pF x 1 mV x 900 MHz = 4.5 uA
    time, waves = run(40, lambda n: 2.0 + 1e-3 * n)
    level, current = storage_current(Waves(time, waves), PERIOD, 5e-12)
    assert current == pytest.approx(4.5e-6, rel=1e-3)
    assert level == pytest.approx(2.0 + 1e-3 * 30, rel=1e-4)


class LinearCell:
    """A synthetic bench: vout relaxes on one mode towards its end value from any start."""

    def __init__(self, end, tau, offset=0.0):
        self.end, self.tau, self.offset, self.calls = end, tau, offset, []

    def __call__(self, jobs):
        waves = []
        for tag, starts, cycles in jobs:
            self.calls.append((tag, starts, cycles))
            start = starts["vout"]
            start = start + self.offset if tag.startswith("final") else start
            time, values = run(cycles, lambda n: self.end + (start - self.end) * np.exp(-n / self.tau))
            waves.append(Waves(time, values, cpu_seconds=0.01 * cycles))
        return waves


def operating_point(level):
    return {"gn": BIAS, "gp": level - BIAS}


def test_accelerated_start_settles_a_linear_cell():
    cell = LinearCell(end=2.4, tau=45)
    settled = settle(cell, nodes(45), PERIOD, 5e-12, guess=2.1, initial=operating_point)
    print("\n".join(settled.history))
    assert settled.vout_start == pytest.approx(2.4, rel=2e-3)
    assert settled.verdict.settled
    assert settled.cycles_run == 2 * 40 + 200
    assert [call[0] for call in cell.calls] == ["start1", "start2", "final0"]


def test_accelerated_start_doubles_then_fails_with_its_cycles_and_drift():
    # the final runs start 10 % off on a 400-cycle mode and never settle within 1600 cycles
    cell = LinearCell(end=2.4, tau=400, offset=0.24)
    with pytest.raises(SteadyStateError, match=r"not settled after a final run of 1600 cycles \(3080 in all\): "
                                               r"vout mean at .* against 0.002"):
        settle(cell, nodes(400), PERIOD, 5e-12, guess=2.0, initial=operating_point)
    assert [call[2] for call in cell.calls] == [40, 40, 200, 400, 800, 1600]


def test_restart_without_a_start_for_a_slow_node_fails():
    cell = LinearCell(end=2.4, tau=400, offset=0.24)
    with pytest.raises(SteadyStateError, match="no start value for gn, gp"):
        settle(cell, nodes(400), PERIOD, 5e-12, guess=2.0)


def test_accelerated_start_needs_a_positive_guess():
    with pytest.raises(SteadyStateError, match="positive vout"):
        settle(LinearCell(2.4, 45), nodes(45), PERIOD, 5e-12, guess=float("nan"))


class KickedCell:
    """vout settles on its own within tens of cycles, while the NMOS gate mean takes a kick K when
    the match rings up and then relaxes towards T on a 300-cycle mode from its start value."""

    def __init__(self, end=2.4, target=0.31, kick=-0.01, tau=300):
        self.end, self.target, self.kick, self.tau, self.calls = end, target, kick, tau, []

    def __call__(self, jobs):
        waves = []
        for tag, starts, cycles in jobs:
            self.calls.append((tag, dict(starts), cycles))
            time, values = run(cycles, lambda n: self.end + (starts["vout"] - self.end) * np.exp(-n / 20))
            n = time / PERIOD
            gate = self.target + (starts.get("gn", BIAS) + self.kick - self.target) * np.exp(-n / self.tau)
            values["gn"] = gate - 0.9 * 1.2 * np.cos(2 * math.pi * n)
            waves.append(Waves(time, values, cpu_seconds=0.01 * cycles))
        return waves


def test_restart_start_of_a_kicked_gate_against_a_hand_calculation():
    # From 0.30 V the gate ends a 200-cycle run 0.02 exp(-200/300) below 0.31 V. Starting at
    # T - K = 0.32 V cancels the kick.
    cell = KickedCell()
    waves = cell([("final0", {"vout": 2.4, "gn": BIAS}, 200)])[0]
    following = restart_starts(waves, PERIOD, nodes(300), 100, {"vout": 2.4, "gn": BIAS, "gp": 2.1})
    assert following["gn"] == pytest.approx(0.32, abs=2e-4)
    assert following["vout"] == pytest.approx(2.4, abs=1e-6)


def test_restart_settles_a_kicked_gate_on_the_first_doubling():
    cell = KickedCell()
    settled = settle(cell, nodes(300), PERIOD, 5e-12, guess=2.2, initial=operating_point)
    print("\n".join(settled.history))
    assert settled.verdict.settled
    assert [call[2] for call in cell.calls] == [40, 40, 200, 400]
    assert cell.calls[3][1]["gn"] == pytest.approx(0.32, abs=2e-4)


def test_run_from_the_operating_point_alone_is_still_refused_at_400_cycles():
    # the same cell without the restart, so the case above is not settled by its length alone
    cell = KickedCell()
    waves = cell([("final1", {"vout": 2.4, "gn": BIAS}, 400)])[0]
    verdict = judge(waves.time, waves.values, PERIOD, nodes(300), 200)
    assert not verdict.settled


def test_restart_step_is_held_to_three_excursions_of_the_run():
    # vout creeps from 2.0 V towards 3.0 V on a 2000-cycle mode, while the nodes name 10000
    # cycles, so tau times the slope would put the restart near 6.6 V
    cell = LinearCell(end=3.0, tau=2000)
    waves = cell([("final0", {"vout": 2.0}, 200)])[0]
    moved = 1.0 * (1 - math.exp(-200 / 2000))
    following = restart_starts(waves, PERIOD, [Node("vout", "mean", 10000)], 100, {"vout": 2.0})
    assert following["vout"] == pytest.approx(2.0 + 3 * moved, rel=1e-3)
