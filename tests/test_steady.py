import math
import os
import re
import tomllib

import numpy as np
import pytest

from micawave.bench import RfResult
from micawave.steady import (AGREEMENT, DRIFT_LIMIT, LENGTHENING, MOVE_LIMIT, NOISE_AIM, NOISE_SHARE, OUTWARD_STEPS,
                             SHORTEST_WINDOW, Figure, Held, Job, Node, SteadyStateError, Verdict, Waves, WindowError,
                             exponential_fit, first_accepted, gate_offsets, held_window, interpolate, judge, line_fit,
                             noise_window, opposite, outward_level, output_conductance, read_slow_nodes, release_step,
                             restart_vout, ring_end, secant, settle, slow_mode, start_error, start_windows)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NOTE = os.path.join(ROOT, "doc", "rfdc_rect.md")

PERIOD = 1 / 900e6
POINTS = 100  # a cycle, as the rf bench writes them
BIAS = 0.3
WINDOW = 100
END = 2.4
CSTORE = 5e-12
KICK = -0.01  # of each gate when the match rings up
GATE_MODE = 100
MODES = {"gn": GATE_MODE, "gp": GATE_MODE}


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


def operating_point(level):
    return {"gn": BIAS, "gp": level - BIAS}


class SyntheticCell:
    """A cell whose vout relaxes on its own mode towards end, and whose gates take a kick at the
    start of every run and relax on their own mode towards their level.

    Final runs end shift above the end that the held windows see, so the secant misses by as much.
    The current of a held window bends by bend per volt of its distance from the end. A run that
    does not hold vout from its start gives the gates free_kick instead of kick. The first refused
    final runs grow their fundamental by growth a cycle.
    """

    def __init__(self, end=END, own=100, share=0.0, shift=0.0, noise=0.0, growth=0.0, seed=1, bend=0.0, kick=KICK,
                 free_kick=None, refused=None, gate_gain=0.0, offset=0.0, step=0.0):
        self.end, self.own, self.share, self.shift, self.gate_gain = end, own, share, shift, gate_gain
        self.offset, self.step = offset, step
        self.noise, self.growth, self.seed, self.bend = noise, growth, seed, bend
        self.kick, self.free_kick, self.refused = kick, kick if free_kick is None else free_kick, refused
        self.calls = []

    def __call__(self, jobs):
        return [self.simulate(job) for job in jobs]

    def current(self, level):
        distance = self.end - level
        return CSTORE * (distance + self.bend * distance ** 2) / (self.own * PERIOD)

    def simulate(self, job):
        self.calls.append(job)
        final = job.tag.startswith("final")
        end = self.end * (1 + self.shift) if final else self.end
        start = job.starts["vout"] if job.hold is None else job.hold
        release = 0 if job.hold is None else job.cycles if job.release is None else job.release

        step = self.step if final else 0.0

        def vout(n):
            free = n >= release
            return end + (start + step * free - end) * np.exp(-np.maximum(n - release, 0) / self.own)

        finals = sum(call.tag.startswith("final") for call in self.calls)
        grows = final and (self.refused is None or finals <= self.refused)
        amplitude = (lambda n: 1.2 * (1 + self.growth * n)) if grows else None
        time, values = run(job.cycles, vout, amplitude=amplitude)
        n = time / PERIOD
        held = n < release
        level = vout(n)

        # vout noise and hold current
        cycle = np.minimum(np.floor(n).astype(int), job.cycles - 1)
        offsets = np.random.default_rng(self.seed + len(self.calls)).standard_normal(job.cycles)
        values["vout"] += self.noise * offsets[cycle] * ~held
        values["i(vhold)"] = np.where(held, self.current(level), 0.0)

        # gate kicks, and the current that gn's deviation from its level adds to a held window
        kick = self.kick if job.hold is not None else self.free_kick
        for name, target in operating_point(start).items():
            values[name] += self.offset + (job.starts[name] - target - self.offset + kick) * np.exp(-n / GATE_MODE)
        deviation = (job.starts["gn"] - BIAS + kick) * np.exp(-n / GATE_MODE)
        values["i(vhold)"] += np.where(held, self.gate_gain * deviation, 0.0)
        values["gn"] += self.share * (level - start)
        return Waves(time, values, cpu_seconds=0.01 * job.cycles)


def held_job(level, **starts):
    return Job("start1", {"vout": level, **operating_point(level), **starts}, 25, hold=level)


def accelerated(cell, tau=100, guess=2.1, **options):
    return settle(cell, nodes(tau), PERIOD, CSTORE, guess, MODES, operating_point, **options)


# HELD WINDOWS

def test_held_window_against_a_hand_calculation():
    # 5 pF charged by 0.4 V over 100 cycles of 900 MHz takes 18 uA. gp starts at its level less
    # the kick and so stays on its level, yet still reads the kick, which the final start needs.
    job = held_job(2.0, gp=2.0 - BIAS - KICK)
    read = held_window(SyntheticCell()([job])[0], PERIOD, 2.0, operating_point, MODES, job.starts)
    assert read.vout == pytest.approx(2.0, abs=1e-6)
    assert read.current == pytest.approx(18e-6, rel=1e-9)
    assert read.kicks["gn"] == pytest.approx(KICK, abs=1e-5)
    assert read.kicks["gp"] == pytest.approx(KICK, abs=1e-5)
    assert read.noise["gp"] < 1e-9


def test_held_current_is_read_at_the_end_of_the_ring_up():
    # 0.2 uA settling under a ring-up of 5 uA on a 5-cycle mode, read over cycles 13 to 24 (D1)
    job = held_job(2.0)
    waves = SyntheticCell(end=2.0)([job])[0]
    n = waves.time / PERIOD
    waves.values["i(vhold)"] = 0.2e-6 + 5e-6 * np.exp(-n / 5)
    read = held_window(waves, PERIOD, 2.0, operating_point, MODES, job.starts)
    tail = np.mean([0.2e-6 + 5e-6 * 5 * (1 - math.exp(-1 / 5)) * math.exp(-k / 5) for k in range(13, 25)])
    print(f"ring_end_ua = {read.current * 1e6:.4f}, tail_mean_ua = {tail * 1e6:.4f}, mode {read.ring:.2f} cycles")
    assert read.current == pytest.approx(0.2e-6, rel=0.01)
    assert read.ring == pytest.approx(5, rel=0.01)
    assert tail > 1.2 * 0.2e-6


@pytest.mark.parametrize("tau, fitted", [(5.9, True), (6.1, False)])
def test_ring_up_end_taken_only_for_a_mode_under_half_the_cycles_read(tau, fitted):
    # twelve cycle means, so the longest mode whose end is taken is six cycles
    means = 0.2e-6 + 5e-6 * np.exp(-np.arange(12) / tau)
    level, mode = ring_end(means)
    if fitted:
        assert (level, mode) == (pytest.approx(0.2e-6, rel=1e-4), pytest.approx(tau, rel=1e-4))
    else:
        assert (level, mode) == (pytest.approx(float(np.mean(means))), None)


def test_held_window_without_the_hold_current_fails():
    job = held_job(2.0)
    waves = SyntheticCell()([job])[0]
    del waves.values["i(vhold)"]
    with pytest.raises(SteadyStateError, match=r"holds no i\(vhold\)"):
        held_window(waves, PERIOD, 2.0, operating_point, MODES, job.starts)


def test_kick_of_a_gate_that_follows_vout_is_read_from_held_windows_only():
    cell = SyntheticCell(share=0.3)
    settled = accelerated(cell)
    print("\n".join(settled.history))
    assert settled.starts["gn"] == pytest.approx(BIAS - KICK, abs=1e-4)
    assert settled.starts["gp"] == pytest.approx(settled.starts["vout"] - BIAS - KICK, abs=1e-4)
    assert settled.cycles_run == 2 * 25 + 30 + 200
    assert [job.tag for job in cell.calls] == ["start1", "start2", "check", "final0"]

    free = Job("free", {"vout": 0.7 * END, **operating_point(0.7 * END)}, 25)
    read = held_window(cell([free])[0], PERIOD, None, operating_point, MODES, free.starts)
    print(f"gn kick from a free window = {read.kicks['gn'] * 1e3:.2f} mV")
    assert abs(read.kicks["gn"] - KICK) > 10e-3


# START WINDOWS

def test_lower_start_window_is_raised_to_the_floor():
    assert start_windows(1.2, 0.3, 1.1) == pytest.approx((1.1, 1.56))
    cell = SyntheticCell(end=1.4)
    settled = accelerated(cell, guess=1.2, error=0.3, floor=1.1)
    assert cell.calls[0].hold == 1.1
    assert cell.calls[0].starts == {"vout": 1.1, **operating_point(1.1)}
    assert settled.history[0].startswith("lower start window raised")


def test_lower_start_window_just_over_the_floor_is_kept():
    low, high = start_windows(1.1001 / 0.7, 0.3, 1.1)
    assert low == pytest.approx(1.1001, abs=1e-12)
    assert high == pytest.approx(1.1001 / 0.7 * 1.3)


def test_guess_under_the_floor_starts_at_the_floor_and_steps_down():
    assert start_windows(1.0, 0.05, 1.1) == pytest.approx((1.1, 1.25))
    assert start_windows(1.1 / 1.05 - 1e-9, 0.05, 1.1) == pytest.approx((1.1, 2.2 - 1.1 / 1.05 * 0.95))
    assert start_windows(1.1 / 1.05 + 1e-9, 0.05, 1.1) == pytest.approx((1.1, 1.1 + 1e-9 * 1.05))
    cell = SyntheticCell(end=0.6, own=100)
    settled = accelerated(cell, guess=0.5, error=0.1, floor=1.1)
    print("\n".join(settled.history))
    assert [job.hold for job in cell.calls[:3]] == [pytest.approx(1.1), pytest.approx(1.75), pytest.approx(0.55)]
    assert "the guess lies under it" in settled.history[0]
    assert settled.verdict.vout == pytest.approx(0.6, abs=1e-3)


def test_accelerated_start_needs_a_positive_guess():
    with pytest.raises(SteadyStateError, match="positive vout"):
        accelerated(SyntheticCell(), guess=float("nan"))


# CHECK WINDOW AND NEWTON STEP

def held(level, current):
    return Held(level, current, {}, {})


def test_outward_step_beyond_the_outermost_window_in_either_order():
    assert outward_level([(2.16, -3e-6), (2.64, -9e-6)], 0.48) == pytest.approx(1.68)
    assert outward_level([(2.64, -9e-6), (2.16, -3e-6)], 0.48) == pytest.approx(1.68)
    assert outward_level([(1.1, 8e-6), (1.32, 2e-6)], 0.22) == pytest.approx(1.54)
    assert outward_level([(1.32, 2e-6), (1.1, 8e-6)], 0.22) == pytest.approx(1.54)


def test_outward_step_goes_no_lower_than_half_the_lowest_window():
    assert outward_level([(0.3, -1e-6), (0.5, -2e-6)], 0.3) == pytest.approx(0.15)
    assert outward_level([(0.6001, -1e-6), (0.8, -2e-6)], 0.3) == pytest.approx(0.3001)
    assert outward_level([(0.5999, -1e-6), (0.8, -2e-6)], 0.3) == pytest.approx(0.29995)


def test_outward_step_of_windows_that_already_bracket_fails():
    with pytest.raises(SteadyStateError, match="already bracket"):
        outward_level([(1.2, 2e-6), (1.5, -1e-6)], 0.3)
    with pytest.raises(SteadyStateError, match="already bracket"):
        outward_level([(1.2, 0.0), (1.5, -1e-6)], 0.3)
    with pytest.raises(SteadyStateError, match="spacing"):
        outward_level([(1.2, 2e-6), (1.5, 1e-6)], 0.0)


def test_opposite_window_is_the_nearest_of_the_other_sign_in_either_order():
    check = held(1.38, -2e-6)
    far, near, same = held(1.10, 9e-6), held(1.20, 4e-6), held(1.47, -5e-6)
    for reads in ([far, near, same, check], [check, same, near, far]):
        assert opposite(reads, check) is near
    assert opposite([held(1.5, -3e-6), held(1.25, -1e-6), held(1.3, 2e-6)], held(1.28, 1e-6)).vout == 1.25


def test_opposite_without_a_window_of_the_other_sign_fails():
    with pytest.raises(SteadyStateError, match="other sign"):
        opposite([held(1.2, -1e-6), held(1.5, -4e-6)], held(1.3, -2e-6))


@pytest.mark.parametrize("own, hold", [(175, 20), (150, 20), (280, 0)])
def test_accepted_start_error_against_a_hand_calculation(own, hold):
    # the least-squares slope of exp(-x / own) over a window of half-width h about its middle c is
    # -(1 / own) exp(-(c - hold) / own) 3 (a cosh a - sinh a) / a^3, with a = h / own
    window, longest, level = 100, 450, 1.32
    a = window / 2 / own
    slope = math.exp(-(1.5 * window - hold) / own) / own * 3 * (a * math.cosh(a) - math.sinh(a)) / a ** 3
    hand = DRIFT_LIMIT * level / (longest * slope)
    print(f"start_error_mv = {start_error(window, own, longest, hold, level) * 1e3:.4f} (own {own}, hold {hold})")
    assert start_error(window, own, longest, hold, level) == pytest.approx(hand, rel=1e-3)


def test_accepted_start_error_needs_positive_figures():
    for arguments in ((0, 175, 450, 20, 1.3), (100, float("nan"), 450, 20, 1.3), (100, 175, 450, 20, -1.0)):
        with pytest.raises(SteadyStateError, match="must be positive"):
            start_error(*arguments)


def test_interpolate_in_either_order():
    low = Held(2.0, 20e-6, {"gn": -0.010}, {}, {"rfp": 0.1})
    high = Held(2.6, -6e-6, {"gn": -0.016}, {}, {"rfp": 0.4})
    for pair in ((low, high), (high, low)):
        assert interpolate(*pair, 2.3) == pytest.approx({"gn": -0.013})
        assert interpolate(*pair, 2.3, "running") == pytest.approx({"rfp": 0.25})


def test_current_rising_with_vout_has_no_own_mode():
    with pytest.raises(SteadyStateError, match="does not fall as vout rises"):
        output_conductance((2.0, 1e-6), (2.6, 5e-6))


# FINAL RUNS AND RESTARTS

@pytest.mark.parametrize("share, window", [(0.0, SHORTEST_WINDOW), (1 - 1e-6, 150), (1 + 1e-6, 151)])
def test_noise_window_just_inside_and_just_past_its_limit(share, window):
    tau, bound = 300, DRIFT_LIMIT * 2.4
    limit = NOISE_AIM * NOISE_SHARE * bound / tau * math.sqrt((150 ** 3 - 150) / 12)
    assert noise_window(share * limit, tau, bound) == window


def refused_run(cycles=200):
    """final0 of a cell on a 280-cycle mode whose free end lies 0.5 % above the held windows."""
    cell = SyntheticCell(own=280, shift=0.005)
    job = Job("final0", {"vout": END, **operating_point(END)}, cycles, hold=END, release=20)
    return cell([job])[0], job.starts


def tail_means(cycles):
    """Exact cycle means of the free tail of refused_run from cycle 20."""
    return END * 1.005 - END * 0.005 * 280 * (1 - math.exp(-1 / 280)) * np.exp(-(cycles - 20) / 280)


def test_first_restart_on_the_own_mode_of_vout_is_accepted():
    # vout's own mode is 280 cycles, its storage mode with the load 450
    cell = SyntheticCell(own=280, shift=0.005)
    settled = accelerated(cell, tau=450)
    print("\n".join(settled.history))
    assert "final run of 200 cycles, window 100: refused for drift" in settled.history[-3]
    assert "toward the fitted end" in settled.history[-2]
    assert settled.history[-1].startswith("final run of 200 cycles, window 100: accepted")
    assert settled.own_cycles == pytest.approx(280, rel=0.01)
    assert settled.cycles_run == 280 + 200
    assert (settled.restarts, settled.refusals) == (1, ["drift vout mean"])


def test_restart_puts_vout_of_an_exponential_tail_at_its_end():
    # the run leaves 6.3 mV to go, and the fitted end of the 280-cycle mode lies within 0.3 mV of it
    waves, _ = refused_run()
    level, how = restart_vout(waves, PERIOD, 100, 280, drifted=True)
    print(f"restart_v = {level:.6f}  ({how})")
    assert level == pytest.approx(END * 1.005, abs=0.3e-3)


def test_restart_not_refused_by_vout_starts_at_its_last_cycle_mean():
    waves, _ = refused_run()
    level, how = restart_vout(waves, PERIOD, 100, 280, drifted=False)
    assert level == pytest.approx(tail_means(np.array([199]))[0], abs=2e-6)
    assert how == "last cycle mean"


@pytest.mark.parametrize("ratio, limit", [(1.19, "own"), (1.21, "fitted"), (3.0, "fitted"), (0.81, "own"),
                                          (0.79, None)])
def test_fitted_mode_against_the_own_mode_just_inside_and_outside_the_agreement(ratio, limit):
    # the tail relaxes on 280 cycles, and own is set so that 280 lies ratio times own. A longer
    # fitted mode is that of gates dragging vout, and its move is held on the fitted mode (D6).
    waves, _ = refused_run()
    last = tail_means(np.array([199]))[0]
    level, how = restart_vout(waves, PERIOD, 100, 280 / ratio, drifted=True)
    print(f"ratio {ratio}: restart_v = {level:.6f}  ({how})")
    if limit:
        assert level == pytest.approx(END * 1.005, abs=0.3e-3)
        assert f"left on the {limit} mode" in how
    else:
        assert level == pytest.approx(last, abs=2e-6)
        assert "shorter than the own mode" in how


def test_fitted_mode_far_under_the_own_mode_is_not_taken():
    # the storage mode of 450 cycles against a tail of 280 (G5)
    waves, _ = refused_run()
    level, how = restart_vout(waves, PERIOD, 100, 450, drifted=True)
    assert level == pytest.approx(tail_means(np.array([199]))[0], abs=2e-6)
    assert "fitted mode of 280" in how and "own mode of 450.0" in how


def test_move_toward_the_fitted_end_is_held_to_twice_the_error_left():
    # 0.4 mV of noise on the cycle means of a 175-cycle tail; with seed 172 the fitted mode lies
    # within 20 % of 175 cycles, while the slope over the last half of the window is shallow, so
    # the fitted end lies 3.2 times the error left from the last cycle mean (G5)
    noise = 4e-4 * np.random.default_rng(172).standard_normal(100)

    def tail(n):
        cycle = np.clip(np.floor(n).astype(int) - 100, 0, 99)
        return 1.32 + 3e-3 * np.exp(-(n - 20) / 175) + np.where(n >= 100, noise[cycle], 0.0)

    time, values = run(200, tail)
    level, how = restart_vout(Waves(time, values), PERIOD, 100, 175, drifted=True)
    means = 1.32 + 3e-3 * 175 * (1 - math.exp(-1 / 175)) * np.exp(-(np.arange(100, 200) - 20) / 175) + noise
    slope, _ = np.polyfit(np.arange(50), means[-50:], 1)
    left = 175 * abs(slope)
    fit = exponential_fit(means)
    print(f"fitted mode {fit[1]:.1f} cycles, end {fit[0]:.6f} V, error left {left * 1e3:.3f} mV; {how}")
    assert abs(fit[1] - 175) <= AGREEMENT * 175
    assert abs(fit[0] - means[-1]) > MOVE_LIMIT * left
    assert abs(level - means[-1]) == pytest.approx(MOVE_LIMIT * left, rel=1e-3)
    assert "(held)" in how


def test_restart_of_a_window_longer_than_the_run_fails():
    waves, _ = refused_run(cycles=60)
    with pytest.raises(WindowError, match="fewer than the window"):
        restart_vout(waves, PERIOD, 100, 280, drifted=True)


def test_exponential_fit_against_its_own_tail_and_a_line():
    index = np.arange(100)
    end, tau = exponential_fit(1.32 - 3e-3 * np.exp(-index / 175))
    assert (end, tau) == (pytest.approx(1.32, abs=1e-9), pytest.approx(175, rel=1e-4))
    assert exponential_fit(1.32 + 1e-5 * index) is None
    with pytest.raises(WindowError, match="too few"):
        exponential_fit(np.ones(SHORTEST_WINDOW - 1))


def test_undecided_window_is_lengthened_and_accepted():
    cell = SyntheticCell(noise=1e-3)
    settled = accelerated(cell, tau=300)
    print("\n".join(settled.history))
    assert "final run of 200 cycles, window 100: undecided for noise" in settled.history[-2]
    assert settled.verdict.settled
    assert settled.verdict.window >= math.ceil(LENGTHENING * 100)
    assert settled.cycles_run == 280 + 2 * settled.verdict.window

    job = Job("final1", settled.starts, 200, hold=settled.starts["vout"], release=20)
    waves = cell([job])[0]
    with pytest.raises(WindowError, match="cannot resolve the drift of vout mean") as undecided:
        judge(waves.time, waves.values, PERIOD, nodes(300), 100)
    assert undecided.value.verdict is not None


def test_accelerated_start_fails_after_its_restarts_with_cycles_and_history():
    cell = SyntheticCell(growth=3e-4)
    with pytest.raises(SteadyStateError, match=r"not settled after 3 restarts, 880 cycles in all: "
                                               r"refused for harmonic change") as failure:
        accelerated(cell)
    finals = [line for line in failure.value.history if line.startswith("final run of")]
    assert len(finals) == 4
    assert all("200 cycles, window 100: refused for harmonic change" in line for line in finals)


# PLAIN TRANSIENT

def test_first_accepted_window_of_a_plain_run():
    # 10 % below a 2 V end on a 200-cycle mode: 0.1 exp(-750 / 200) = 2.4e-3 of vout at the middle
    # of the window ending at 800, refused, and 1.4e-3 at 900, accepted
    time, waves = run(1200, lambda n: 2.0 * (1 - 0.1 * np.exp(-n / 200)))
    assert first_accepted(time, waves, PERIOD, nodes(200), 100) == 900


def test_plain_run_that_never_settles_gives_none():
    time, waves = run(400, lambda n: 2.0 * (1 - 0.1 * np.exp(-n / 1000)))
    assert first_accepted(time, waves, PERIOD, nodes(1000), 100) is None


def test_undecided_windows_are_not_accepted():
    # 0.1 mV of noise on the cycle means of a 1000-cycle filter node leaves every window undecided
    time, waves = run(300, flat(1.0), filter_mean=flat(0.6), mean_noise=1e-4)
    with pytest.raises(WindowError):
        judge(time, waves, PERIOD, nodes(100, filter_tau=1000), 100)
    assert first_accepted(time, waves, PERIOD, nodes(100, filter_tau=1000), 100) is None


def test_plain_run_shorter_than_a_window_fails():
    time, waves = run(50, flat(2.0))
    with pytest.raises(WindowError, match="fewer than one window"):
        first_accepted(time, waves, PERIOD, nodes(100), 100)


# DESIGNS AWAY FROM THE FIRST CUT

def gate_drift(waves, tau):
    verdict = judge(waves.time, waves.values, PERIOD, nodes(tau), 100)
    return max(figure.value for figure in verdict.drifts if figure.name != "vout mean"), verdict.settled


def test_restart_holds_vout_through_the_ring_up_and_cancels_the_kick():
    # a kick of 30 mV on a 100-cycle gate mode, and twice that when vout is not held (G1)
    cell = SyntheticCell(own=280, shift=0.005, kick=-0.03, free_kick=-0.06)
    settled = accelerated(cell, tau=450)
    print("\n".join(settled.history))
    restart = cell.calls[-1]
    assert restart.tag == "final1" and restart.hold == restart.starts["vout"] and restart.release == 20
    assert restart.starts["gn"] == pytest.approx(BIAS + 0.03, abs=1e-4)
    assert restart.starts["gp"] == pytest.approx(restart.starts["vout"] - BIAS + 0.03, abs=1e-4)
    assert settled.cycles_run == 480 and settled.verdict.settled

    # the same restart without the hold, and held with the gates at their bare level
    free = Job("final1", restart.starts, 200)
    bare = Job("final1", {**restart.starts, **operating_point(restart.starts["vout"])}, 200,
               hold=restart.hold, release=20)
    for job in (free, bare):
        drift, accepted = gate_drift(SyntheticCell(own=280, shift=0.005, kick=-0.03, free_kick=-0.06)([job])[0], 450)
        print(f"{'free' if job.hold is None else 'bare'} restart: gate drift {drift:.2e} of vout")
        assert not accepted and drift > DRIFT_LIMIT


def test_restart_keeps_the_offset_of_gates_that_settle_off_their_level():
    # both gates settle 10 mV off their level on the 100-cycle gate mode, as a gate with a DC
    # current does, and the first final run is refused for their drift (D6)
    cell = SyntheticCell(offset=0.01)
    settled = accelerated(cell, tau=450)
    print("\n".join(settled.history))
    assert settled.refusals == ["drift gn mean"] and settled.cycles_run == 480
    first, restart = cell.calls[-2:]
    assert restart.starts["gn"] - first.starts["gn"] == pytest.approx(0.01, abs=0.2e-3)

    # the same restart at the level less the kick is refused again
    again = Job("final1", {**restart.starts, "gn": first.starts["gn"],
                           "gp": first.starts["gp"] + restart.starts["vout"] - first.starts["vout"]}, 200,
                hold=restart.hold, release=20)
    drift, accepted = gate_drift(SyntheticCell(offset=0.01)([again])[0], 450)
    print(f"restart at the level: gate drift {drift:.2e} of vout")
    assert not accepted


@pytest.mark.parametrize("mode, read", [(60, "end"), (300, "last")])
def test_gate_offset_from_a_fit_or_the_last_deviation(mode, read):
    # gn settles 5 mV over its level on mode cycles, from its level at the start of the window
    time, values = run(200, flat(2.4))
    n = time / PERIOD
    values["gn"] = values["gn"] + np.where(n > 100, 5e-3 * (1 - np.exp(-(n - 100) / mode)), 0.0)
    offsets = gate_offsets(Waves(time, values), PERIOD, 100, operating_point, {"gn": mode, "gp": 100})
    last = 5e-3 * (1 - mode * (1 - math.exp(-1 / mode)) * math.exp(-99 / mode))
    assert offsets["gn"] == pytest.approx(5e-3 if read == "end" else last, rel=0.02)
    assert abs(offsets["gp"]) < 1e-6


def test_restart_is_held_off_by_the_step_of_vout_at_the_release():
    # vout steps 3 mV down as the hold opens and then relaxes on its 280-cycle mode
    cell = SyntheticCell(own=280, shift=0.005, step=-3e-3)
    settled = accelerated(cell, tau=450)
    print("\n".join(settled.history))
    restart = cell.calls[-1]
    assert restart.hold == pytest.approx(END * 1.005 + 3e-3, abs=0.3e-3)
    assert settled.cycles_run == 480 and settled.verdict.settled
    assert re.search(r"held \+2\.9\d\d mV off for the step at the release", settled.history[-2])


def test_release_step_against_the_held_level_and_outside_the_run():
    cell = SyntheticCell(step=-3e-3)
    job = Job("final0", {"vout": END, **operating_point(END)}, 60, hold=END, release=20)
    waves = cell([job])[0]
    # the first free cycle starts 3 mV down and relaxes on 100 cycles through it
    assert release_step(waves, PERIOD, 20, END) == pytest.approx(-3e-3 * 100 * (1 - math.exp(-1 / 100)), rel=1e-3)
    with pytest.raises(WindowError, match="no whole cycle at the release"):
        release_step(waves, PERIOD, 60, END)


def test_gate_offset_of_a_run_without_the_gate_fails():
    time, values = run(200, flat(2.4))
    del values["gp"]
    with pytest.raises(SteadyStateError, match="holds no gp"):
        gate_offsets(Waves(time, values), PERIOD, 100, operating_point, MODES)


def test_step_through_the_window_of_the_other_sign_on_a_bending_current():
    # windows 30 % apart about an answer of 1.32 V, the current bending by 1.5 per volt (G2)
    cell = SyntheticCell(end=1.32, own=175, bend=1.5)
    settled = accelerated(cell, tau=450, guess=1.35, error=0.15)
    print("\n".join(settled.history))
    accepted = start_error(100, settled.own_cycles, 450, 20, 1.32)
    start = settled.starts["vout"]
    print(f"final_start_v = {start:.6f}, error {abs(start - 1.32) * 1e3:.3f} mV, accepted {accepted * 1e3:.3f} mV")
    assert abs(start - 1.32) < accepted
    assert settled.cycles_run <= 480 and settled.restarts == 0

    # a secant through the check window and the start window on its own side lands far off
    check, same = cell.calls[2].hold, start_windows(1.35, 0.15, 0.0)[1]
    through = check - cell.current(check) * (same - check) / (cell.current(same) - cell.current(check))
    print(f"same_side_secant_v = {through:.6f}, error {abs(through - 1.32) * 1e3:.3f} mV")
    assert abs(through - 1.32) > 3 * accepted


def test_windows_on_one_side_step_outward_until_they_bracket():
    # the stored vout of the healthy design against an answer 45 % lower (G3)
    cell = SyntheticCell(end=1.32, own=100)
    settled = accelerated(cell, guess=2.4, error=0.1, floor=1.1)
    print("\n".join(settled.history))
    assert [job.tag for job in cell.calls] == ["start1", "start2", "outward1", "outward2", "check", "final0"]
    assert [job.hold for job in cell.calls[2:4]] == [pytest.approx(1.68), pytest.approx(1.20)]
    assert settled.verdict.settled and settled.held == 5
    assert settled.cycles_run == 4 * 25 + 30 + 200
    assert settled.starts["vout"] == pytest.approx(1.32, abs=1e-4)


def test_start_window_whose_kick_flips_its_sign_is_held_again():
    # the kick of -10 mV on gn takes about 5 uA from the uncorrected window at 2.42 V, below an
    # end of 2.5 V, so the start windows seem to bracket the answer while they do not
    cell = SyntheticCell(end=2.5, own=100, gate_gain=6e-4)
    settled = accelerated(cell, guess=2.2, error=0.1)
    print("\n".join(settled.history))
    assert any("keeps the sign of the check window" in line for line in settled.history)
    assert settled.starts["vout"] == pytest.approx(2.5, abs=1e-3)
    assert settled.verdict.settled and settled.restarts == 0


def test_outward_window_goes_under_the_floor_where_the_answer_lies():
    cell = SyntheticCell(end=0.9, own=100)
    settled = accelerated(cell, guess=1.2, error=0.1, floor=1.1)
    assert cell.calls[2].hold == pytest.approx(0.88)
    assert any(line.startswith("outward window at 0.88000 V, under the floor") for line in settled.history)
    assert settled.verdict.vout == pytest.approx(0.9, abs=1e-3)


def test_windows_that_never_bracket_fail_after_the_outward_steps():
    cell = SyntheticCell(end=10.0, own=100)
    with pytest.raises(SteadyStateError, match=f"one sign after {OUTWARD_STEPS} steps outward") as failure:
        accelerated(cell, guess=1.2, error=0.1, floor=1.1)
    assert len([job for job in cell.calls if job.tag.startswith("outward")]) == OUTWARD_STEPS
    assert failure.value.history[-1].startswith("outward window held at 2.20000 V")


def test_run_over_the_budget_fails_the_cycles_row():
    # two refused final runs put the run at 680 cycles, which the cycles rows of the rf bench refuse (G4)
    with open(os.path.join(ROOT, "signoff", "rfdc.toml"), "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row["figure"] == "rf_rect.cycles"]
    assert rows, "no row holds the cycles of the rf bench"
    settled = accelerated(SyntheticCell(growth=3e-4, refused=2))
    print("\n".join(settled.history))
    result = RfResult(settled, {name: 1.0 for name in ("pce_pct", "vout_v", "ripple_pct", "vterm_max_v",
                                                      "zin_re_ohm", "zin_im_ohm")})
    assert "cycles = 680" in result.lines()
    # both gates grow alike, so either may be named
    assert settled.restarts == 2 and len(settled.refusals) == 2
    assert set(settled.refusals) <= {"harmonic gn h1", "harmonic gp h1"}
    for row in rows:
        assert row["max"] == 480 and settled.cycles_run > row["max"]
