import math
import os

import numpy as np
import pytest

from micawave.steady import (DRIFT_LIMIT, LENGTHENING, NOISE_AIM, NOISE_SHARE, SHORTEST_WINDOW, Figure, Held,
                             Job, Node, SteadyStateError, Verdict, Waves, WindowError, first_accepted, held_window,
                             interpolate,
                             judge, line_fit, newton, noise_window, output_conductance, read_slow_nodes,
                             restart_starts, secant, settle, slow_mode, start_windows, storage_current)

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


def test_storage_current_against_a_hand_calculation():
    # vout rising 1 mV a cycle into 5 pF is 5 pF x 1 mV x 900 MHz = 4.5 uA, read over cycles 13 to 24
    time, waves = run(25, lambda n: 2.0 + 1e-3 * n)
    level, current = storage_current(Waves(time, waves), PERIOD, CSTORE)
    assert current == pytest.approx(4.5e-6, rel=1e-3)
    assert level == pytest.approx(2.0 + 1e-3 * 19, rel=1e-4)


def operating_point(level):
    return {"gn": BIAS, "gp": level - BIAS}


class SyntheticCell:
    """A linear cell: vout relaxes on its own mode towards end, and the gates take a kick at the
    start of every run and relax on their own mode towards their level.

    Final runs end shift above the end that the held windows see, so the secant misses by as much.
    """

    def __init__(self, end=END, own=100, share=0.0, shift=0.0, noise=0.0, growth=0.0, seed=1):
        self.end, self.own, self.share, self.shift = end, own, share, shift
        self.noise, self.growth, self.seed = noise, growth, seed
        self.calls = []

    def __call__(self, jobs):
        return [self.simulate(job) for job in jobs]

    def simulate(self, job):
        self.calls.append(job)
        final = job.tag.startswith("final")
        end = self.end * (1 + self.shift) if final else self.end
        start = job.starts["vout"] if job.hold is None else job.hold
        release = 0 if job.hold is None else job.cycles if job.release is None else job.release

        def vout(n):
            return end + (start - end) * np.exp(-np.maximum(n - release, 0) / self.own)

        amplitude = (lambda n: 1.2 * (1 + self.growth * n)) if final else None
        time, values = run(job.cycles, vout, amplitude=amplitude)
        n = time / PERIOD
        held = n < release
        level = vout(n)

        # vout noise and hold current
        cycle = np.minimum(np.floor(n).astype(int), job.cycles - 1)
        offsets = np.random.default_rng(self.seed + len(self.calls)).standard_normal(job.cycles)
        values["vout"] += self.noise * offsets[cycle] * ~held
        values["i(vhold)"] = np.where(held, CSTORE * (self.end - level) / (self.own * PERIOD), 0.0)

        # gate kicks
        for name, target in operating_point(start).items():
            values[name] += (job.starts[name] - target + KICK) * np.exp(-n / GATE_MODE)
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


def test_both_start_windows_under_the_floor_fail():
    with pytest.raises(SteadyStateError, match="lie under the floor of 1.1 V"):
        start_windows(1.0, 0.05, 1.1)


def test_accelerated_start_needs_a_positive_guess():
    with pytest.raises(SteadyStateError, match="positive vout"):
        accelerated(SyntheticCell(), guess=float("nan"))


# CHECK WINDOW AND NEWTON STEP

def test_newton_steps_on_the_parabola_through_three_windows():
    # 60 uA/V through 2.5 V, bending by 40 uA/V^2
    def current(v):
        return -60e-6 * (v - 2.5) - 40e-6 * (v - 2.5) ** 2

    estimate, conductance = newton([(v, current(v)) for v in (2.0, 2.6)], (2.49, current(2.49)))
    assert estimate == pytest.approx(2.5, abs=1e-4)
    assert conductance == pytest.approx(59.2e-6, rel=1e-6)


def test_newton_falls_back_to_the_chord_where_the_parabola_rises():
    estimate, conductance = newton([(2.0, 30e-6), (2.6, -6e-6)], (2.5, -10e-6))
    assert conductance == pytest.approx(60e-6)
    assert estimate == pytest.approx(2.5 - 10 / 60)


def test_newton_under_zero_fails():
    with pytest.raises(SteadyStateError, match="check window puts vout at"):
        newton([(2.0, 30e-6), (2.6, -6e-6)], (1.0, -200e-6))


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


def refused_run():
    """final0 of a cell on a 280-cycle mode whose free end lies 0.5 % above the held windows."""
    cell = SyntheticCell(own=280, shift=0.005)
    job = Job("final0", {"vout": END, **operating_point(END)}, 200, hold=END, release=20)
    return cell([job])[0], job.starts


def test_first_restart_on_the_own_mode_of_vout_is_accepted():
    # vout's own mode is 280 cycles, its storage mode with the load 450
    cell = SyntheticCell(own=280, shift=0.005)
    settled = accelerated(cell, tau=450)
    print("\n".join(settled.history))
    assert "final run of 200 cycles, window 100: refused for drift" in settled.history[-3]
    assert settled.history[-1].startswith("final run of 200 cycles, window 100: accepted")
    assert settled.own_cycles == pytest.approx(280, rel=0.01)
    assert settled.cycles_run == 280 + 200


@pytest.mark.parametrize("own", [280, 450])
def test_restart_of_vout_against_a_hand_calculation(own):
    # exact cycle means of the free tail from cycle 20, fitted over the window with polyfit, and
    # the step held to three times the rise of the run
    waves, starts = refused_run()
    cycles = np.arange(100, 200)
    means = END * 1.005 - END * 0.005 * 280 * (1 - math.exp(-1 / 280)) * np.exp(-(cycles - 20) / 280)
    slope, _ = np.polyfit(cycles, means, 1)
    hand = min(means.mean() + own * slope, END + 3 * (means[-1] - END))
    following = restart_starts(waves, PERIOD, 100, starts, MODES, own)
    assert following["vout"] == pytest.approx(hand, abs=1e-6)


def test_restart_on_the_storage_mode_lands_further_from_the_end():
    waves, starts = refused_run()
    own, storage = (restart_starts(waves, PERIOD, 100, starts, MODES, tau)["vout"] - END * 1.005
                    for tau in (280, 450))
    print(f"restart_own_mv = {own * 1e3:.3f}, restart_storage_mv = {storage * 1e3:.3f}")
    assert abs(storage) > 2 * abs(own)


def test_restart_puts_vout_of_an_exponential_tail_at_its_end():
    # the run leaves 6.3 mV to go, and the window mean plus own times slope is 0.02 mV from the end
    waves, starts = refused_run()
    following = restart_starts(waves, PERIOD, 100, starts, MODES, 280)
    assert following["vout"] == pytest.approx(END * 1.005, abs=0.3e-3)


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


def test_restart_without_a_start_for_a_slow_node_fails():
    waves, starts = refused_run()
    del starts["gn"]
    with pytest.raises(SteadyStateError, match="no start value for gn"):
        restart_starts(waves, PERIOD, 100, starts, MODES, 280)


def test_restart_step_is_held_to_three_excursions_of_the_run():
    # vout creeps from 2.0 V towards 3.0 V on a 2000-cycle mode, while 10000 cycles are
    # named, so tau times the slope would put the restart near 6.6 V
    job = Job("final0", {"vout": 2.0, **operating_point(2.0)}, 200)
    waves = SyntheticCell(end=3.0, own=2000)([job])[0]
    moved = 1.0 * (1 - math.exp(-200 / 2000))
    following = restart_starts(waves, PERIOD, 100, {"vout": 2.0}, {}, 10000)
    assert following["vout"] == pytest.approx(2.0 + 3 * moved, rel=1e-3)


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
