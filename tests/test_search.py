import dataclasses
import math
import sqlite3
from pathlib import Path

import numpy as np
import pytest

from micawave import cli, ngspice, predict, replica, search, tables

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC_NETLIST = ROOT / "build" / "netlist" / "rfdc_rect.spice"
LIMITS = search.Limits(vout_v=1.1, start_v=1.1, psrr_db=40.0, draw_a=1e-6, vterm_v=3.3)


def toy_suggest(trial):
    return {"x": trial.suggest_float("x", -2.0, 2.0), "y": trial.suggest_float("y", -2.0, 2.0)}


def toy_evaluate(parameters, number):
    x, y = parameters["x"], parameters["y"]
    value = -(x - 0.5) ** 2 - (y + 0.25) ** 2
    binding = {"toy": x - 1.5}
    return value, binding, y - 1.0, {"x": x, "y": y}, dict(parameters)


def candidate(number, value, excess, violation=0.0):
    return search.Candidate(number, value, {"vout_m10dbm": violation}, excess)


def design(**changes):
    values = dict(nmos_units=2, pmos_units=2, cx_side_m=18.2e-6, cy_n_side_m=6e-6, cy_p_side_m=6e-6,
                  rg_n_length_m=68e-6, rg_p_length_m=68e-6, level_n_v=0.6, level_p_v=0.6, current_n_a=150e-9,
                  current_p_a=150e-9)
    values.update(changes)
    return search.Design(**values)


def figures(vout=(1.5, 1.6, 1.7), unbiased=(2.0, 2.1, 2.2), psrr=45.0, draw=0.8, vterm=(3.0, 3.1, 3.2), pce=60.0):
    corners = search.CORNERS
    return {"pce_pct": {"tt": pce, "ss_cold": pce + 1, "ff_hot": pce - 1},
            "vout_v": dict(zip(corners, vout)), "unbiased_vout_v": dict(zip(corners, unbiased)),
            "psrr_10k_db": psrr, "draw_ua": draw, "vterm_max_v": dict(zip(corners, vterm))}


# SEARCH ON A TOY OBJECTIVE

def test_the_same_seed_gives_the_same_best_trial_twice(tmp_path):
    best = []
    for run in ("first", "second"):
        study = search.open_study(tmp_path / f"{run}.db")
        ranked = search.optimize(study, toy_suggest, toy_evaluate, 25, seed=7)
        best.append((ranked[0].number, ranked[0].design, ranked[0].value))
    assert best[0] == best[1]
    assert best[0][2] > -0.5


def test_another_seed_draws_other_trials(tmp_path):
    drawn = []
    for seed in (7, 8):
        study = search.open_study(tmp_path / f"seed{seed}.db")
        search.optimize(study, toy_suggest, toy_evaluate, 3, seed=seed)
        drawn.append([trial.params for trial in study.trials])
    assert drawn[0] != drawn[1]


def test_resuming_a_study_continues_its_count(tmp_path):
    path = tmp_path / "study.db"
    study = search.open_study(path)
    search.optimize(study, toy_suggest, toy_evaluate, 5, seed=3)
    first = [trial.params for trial in study.trials]

    resumed = search.open_study(path, resume=True)
    search.optimize(resumed, toy_suggest, toy_evaluate, 3, seed=3)
    assert [trial.number for trial in resumed.trials] == list(range(8))
    assert [trial.params for trial in resumed.trials[:5]] == first
    assert all(trial.params not in first for trial in resumed.trials[5:])


def test_a_new_run_on_the_same_path_starts_afresh(tmp_path):
    path = tmp_path / "study.db"
    search.optimize(search.open_study(path), toy_suggest, toy_evaluate, 4, seed=3)
    assert len(search.open_study(path).trials) == 0


def test_a_failed_trial_is_left_out_of_the_ranking(tmp_path):
    def evaluate(parameters, number):
        if number == 1:
            raise search.TrialFailed("no convergence")
        return toy_evaluate(parameters, number)

    study = search.open_study(tmp_path / "study.db")
    lines = []
    ranked = search.optimize(study, toy_suggest, evaluate, 3, seed=3, report=lambda item: lines.append(item))
    assert sorted(item.number for item in ranked) == [0, 2]
    assert study.trials[1].user_attrs["failure"] == "no convergence"
    assert any("trial 1: no figures (no convergence)" in str(line) for line in lines)


def test_a_trial_count_under_one_fails(tmp_path):
    with pytest.raises(search.SearchError, match="no trial count"):
        search.optimize(search.open_study(tmp_path / "study.db"), toy_suggest, toy_evaluate, 0)


# STUDY FILES

def test_resuming_a_missing_study_fails(tmp_path):
    with pytest.raises(search.SearchError, match="no study .* to resume"):
        search.open_study(tmp_path / "missing.db", resume=True)


@pytest.mark.parametrize("resume", [False, True])
def test_a_garbled_study_file_fails(tmp_path, resume):
    path = tmp_path / "garbled.db"
    path.write_text("these are not the pages of an SQLite file\n" * 40)
    with pytest.raises(search.SearchError, match="not an SQLite study"):
        search.open_study(path, resume=resume)
    assert path.is_file()


def test_an_sqlite_file_without_a_study_fails(tmp_path):
    path = tmp_path / "other.db"
    with sqlite3.connect(path) as connection:
        connection.execute("create table readings (value real)")
    with pytest.raises(search.SearchError, match="holds no Optuna study"):
        search.open_study(path, resume=True)


def test_a_study_with_a_trial_without_its_figures_fails(tmp_path):
    study = search.open_study(tmp_path / "study.db")
    study.optimize(lambda trial: trial.suggest_float("x", 0, 1), n_trials=1)
    with pytest.raises(search.SearchError, match="trial 0 of the study holds no binding"):
        search.candidates_of(study)


# RANKING

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_feasible_trial_within_the_rating_beats_a_better_pce_above_it(order):
    within, above = candidate(0, 57.0, -0.1), candidate(1, 66.0, 0.8)
    pair = [(within, above)[index] for index in order]
    assert search.ranked(pair)[0] is within


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_when_none_is_within_the_rating_the_least_excess_wins(order):
    less, more = candidate(0, 50.0, 0.2), candidate(1, 66.0, 0.9)
    pair = [(less, more)[index] for index in order]
    assert search.ranked(pair)[0] is less


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_within_the_rating_the_higher_pce_wins(order):
    lower, higher = candidate(0, 55.0, -0.3), candidate(1, 58.0, -0.01)
    pair = [(lower, higher)[index] for index in order]
    assert search.ranked(pair)[0] is higher


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_binding_row_comes_before_the_terminal_voltage(order):
    feasible, violating = candidate(0, 50.0, 1.5), candidate(1, 70.0, -0.5, violation=0.01)
    pair = [(feasible, violating)[index] for index in order]
    assert search.ranked(pair)[0] is feasible


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_without_a_feasible_trial_the_least_violation_wins(order):
    small, large = candidate(0, 40.0, 0.0, violation=0.02), candidate(1, 70.0, -1.0, violation=0.3)
    pair = [(small, large)[index] for index in order]
    assert search.ranked(pair)[0] is small


def test_the_binding_shares_just_past_each_limit():
    _, met, excess = search.judged(figures(vout=(1.1, 1.2, 1.3), unbiased=(1.1, 1.5, 1.6), psrr=40.0, draw=1.0,
                                           vterm=(3.3, 3.0, 3.0)), LIMITS)
    assert all(share <= 0 for share in met.values()) and excess <= 0

    past = {"vout_m10dbm": figures(vout=(1.5, 1.099, 1.6)), "unbiased_start": figures(unbiased=(1.099, 2.0, 2.0)),
            "psrr_10k": figures(psrr=39.99), "ref_draw": figures(draw=1.001)}
    for name, values in past.items():
        _, binding, _ = search.judged(values, LIMITS)
        assert binding[name] > 0, name
        assert all(share <= 0 for other, share in binding.items() if other != name)
    _, _, excess = search.judged(figures(vterm=(3.0, 3.301, 3.1)), LIMITS)
    assert excess == pytest.approx(0.001)


@pytest.mark.parametrize("order", [(1.05, 1.5, 1.6), (1.6, 1.5, 1.05)])
def test_the_least_vout_over_the_corners_is_held_in_either_order(order):
    _, binding, _ = search.judged(figures(vout=order), LIMITS)
    assert binding["vout_m10dbm"] == pytest.approx((1.1 - 1.05) / 1.1)


@pytest.mark.parametrize("order", [(3.5, 3.0, 3.1), (3.0, 3.1, 3.5)])
def test_the_largest_terminal_voltage_is_held_in_either_order(order):
    _, _, excess = search.judged(figures(vterm=order), LIMITS)
    assert excess == pytest.approx(0.2)


def test_the_limits_come_from_the_rows():
    limits = search.Limits.read()
    assert limits.vout_v == pytest.approx(1.1) and limits.start_v == pytest.approx(1.1)
    assert limits.psrr_db == 40 and limits.draw_a == pytest.approx(1e-6) and limits.vterm_v == 3.3


def test_a_missing_row_or_a_garbled_limits_file_fails(tmp_path):
    with pytest.raises(search.SearchError, match="no row nothing"):
        search.limit("nothing")
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[spec]\nname = \n")
    with pytest.raises(search.SearchError, match="is not TOML"):
        search.limit("psrr_10k", (garbled,))
    with pytest.raises(search.SearchError, match="no limits file"):
        search.limit("psrr_10k", (tmp_path / "missing.toml",))


# NO FEASIBLE TRIAL

def test_a_search_without_a_feasible_trial_prints_the_least_violation_and_fails(tmp_path, monkeypatch, capsys):
    class Infeasible:
        def __init__(self, *arguments, **options):
            pass

        def __call__(self, parameters, number):
            values = figures(vout=(0.5 + 0.01 * number, 1.2, 1.3))
            value, binding, excess = search.judged(values, LIMITS)
            return value, binding, excess, values, design().mapping()

    class NoPool:
        def __enter__(self):
            return None

        def __exit__(self, *exception):
            return False

    monkeypatch.setattr(search, "DesignEvaluation", Infeasible)
    monkeypatch.setattr(search, "worker_pool", lambda workers: NoPool())
    status = cli.main(["size", "--trials", "3", "--study", str(tmp_path / "study.db"),
                       "--output", str(tmp_path / "sizes.toml")])
    printed = capsys.readouterr().out
    assert status == 1
    assert "no trial meets every binding row; the least violation:" in printed
    assert "vout_m10dbm = 0.52 V against >= 1.1 V, missed" in printed
    assert not (tmp_path / "sizes.toml").exists()


# DESIGNS AND SIZES

def test_the_first_cut_reads_back_from_the_schematic_netlist():
    found = search.design_of(SCHEMATIC_NETLIST)
    assert (found.nmos_units, found.pmos_units) == (2, 2)
    assert found.cx_f == pytest.approx(2.0e-12, rel=0.01) and found.cy_n_f == pytest.approx(0.5e-12, rel=0.01)
    assert found.rg_n_ohm == pytest.approx(220.5e3, rel=1e-3)


def test_values_place_sizes_on_the_grid():
    placed = search.Design.from_values(4, 3, 2e-12, 55e-15, 30e-15, 300e3, 150e3, 0.7, 0.6, 100e-9, 120e-9)
    assert placed.cy_n_side_m == pytest.approx(6.0e-6, abs=6e-9)
    assert placed.cx_f == pytest.approx(2e-12, rel=2e-3) and placed.cy_p_f == pytest.approx(30e-15, rel=5e-3)
    assert placed.rg_n_ohm == pytest.approx(300e3, rel=1e-3)
    assert round(placed.rg_p_length_m / search.GRID) * search.GRID == pytest.approx(placed.rg_p_length_m)
    placed.check()


@pytest.mark.parametrize("name,inside,outside", [
    ("nmos_units", 32, 33), ("pmos_units", 1, 0), ("cy_n_side_m", 1.15e-6, 1.14e-6), ("cx_side_m", 60e-6, 60.01e-6),
    ("rg_p_length_m", 500e-6, 500.01e-6), ("rg_n_length_m", 2e-6, 1.99e-6), ("current_n_a", 1e-6, 1.01e-6),
    ("level_p_v", 2.0, 2.01), ("nmos_finger_m", 0.3e-6, 0.29e-6), ("pmos_finger_m", 20e-6, 20.01e-6),
    ("pmos_finger_m", 5.01e-6, 5.005e-6)])
def test_a_size_just_past_its_range_fails(name, inside, outside):
    design(**{name: inside}).check()
    with pytest.raises(search.SearchError, match=name):
        design(**{name: outside}).check()


def test_the_draw_at_ff_hot_holds_the_core_and_both_outputs():
    assert design(current_n_a=150e-9, current_p_a=200e-9).draw_a() == pytest.approx(2 * (100e-9 + 350e-9))


def test_a_sizes_file_round_trips_and_a_garbled_or_missing_one_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(search.sizes_text(design(), "a test"))
    assert search.read_sizes(path) == design()
    with pytest.raises(search.SearchError, match="no sizes file"):
        search.read_sizes(tmp_path / "missing.toml")
    path.write_text("[design\nnmos_units = 2\n")
    with pytest.raises(search.SearchError, match="is not TOML"):
        search.read_sizes(path)
    path.write_text(search.sizes_text(design(), "a test").replace("pmos_units = 2\n", ""))
    with pytest.raises(search.SearchError, match="give no pmos_units"):
        search.read_sizes(path)
    path.write_text(search.sizes_text(design(), "a test").replace("pmos_units = 2", 'pmos_units = "two"'))
    with pytest.raises(search.SearchError, match="pmos_units = 'two' is not a finite number"):
        search.read_sizes(path)


def test_a_sizes_file_of_the_first_release_takes_the_table_finger_widths(tmp_path):
    path = tmp_path / "sizes.toml"
    text = search.sizes_text(design(), "a test")
    path.write_text(text.replace("nmos_finger_m = 2.5e-06\n", "").replace("pmos_finger_m = 5e-06\n", ""))
    found = search.read_sizes(path)
    assert (found.nmos_finger_m, found.pmos_finger_m) == (2.5e-6, 5e-6)
    assert found.width("pmos") == pytest.approx(20e-6)
    path.write_text(text.replace("pmos_finger_m = 5e-06\n", ""))
    with pytest.raises(search.SearchError, match="nmos_finger_m but not the other finger width"):
        search.read_sizes(path)
    path.write_text(text.replace("pmos_finger_m = 5e-06", 'pmos_finger_m = "5u"'))
    with pytest.raises(search.SearchError, match="pmos_finger_m = '5u' is not a finite number"):
        search.read_sizes(path)


def test_a_finger_width_enters_the_width_and_the_netlist(tmp_path):
    chosen = design(nmos_units=3, pmos_units=10, pmos_finger_m=12.5e-6)
    assert chosen.width("pmos") == pytest.approx(250e-6) and chosen.width("nmos") == pytest.approx(15e-6)
    text = search.write_netlist(chosen, SCHEMATIC_NETLIST, tmp_path / "rfdc_rect.spice").read_text()
    lines = [line for line in text.splitlines() if line.startswith("XMp2_")]
    assert lines == [f"XMp2_{index} xn gp2 vout vout sg13_hv_pmos w=25u l=0.45u ng=2 m=1" for index in range(1, 11)]


def test_a_design_netlist_reads_back_through_the_predictor(tmp_path):
    chosen = design(nmos_units=3, pmos_units=5)
    path = search.write_netlist(chosen, SCHEMATIC_NETLIST, tmp_path / "rfdc_rect.spice")
    cell = predict.read_cell(path)
    widths = {device.name: device.width for device in cell.devices}
    assert widths["mn1"] == pytest.approx(15e-6) and widths["mp2"] == pytest.approx(50e-6)
    assert search.design_of(path, 0.6, 0.6, 150e-9) == chosen


def test_a_design_netlist_needs_its_source(tmp_path):
    with pytest.raises(search.SearchError, match="no netlist"):
        search.write_netlist(design(), tmp_path / "missing.spice", tmp_path / "out.spice")
    source = tmp_path / "short.spice"
    source.write_text("\n".join(line for line in SCHEMATIC_NETLIST.read_text().splitlines()
                                if not line.startswith("XCyn2")) + "\n")
    with pytest.raises(search.SearchError, match="XCyn2 0 times"):
        search.write_netlist(design(), source, tmp_path / "out.spice")


def test_a_placed_cy_and_rg_read_their_values_from_the_kit(tmp_path):
    # Second reading of the placement: ngspice on the kit model against the densities the side came from
    chosen = design(cy_n_side_m=search.cmim_side(55e-15), cy_p_side_m=search.cmim_side(20e-15),
                    rg_n_length_m=search.rhigh_length(300e3))
    cell = predict.read_cell(search.write_netlist(chosen, SCHEMATIC_NETLIST, tmp_path / "rfdc_rect.spice"))
    elements = predict.read_passives(cell, "tt", 900e6, 1, tmp_path)
    read, resistance = {}, {}
    for passive, element in zip(cell.passives, elements):
        read[passive.name] = element.admittance[1, 0, 0].imag / (2 * math.pi * 900e6)
        if passive.model == "rhigh":
            resistance[passive.name] = 1 / element.admittance[0, 0, 0].real
    assert read["xcyn1"] == pytest.approx(55e-15, rel=0.01)
    assert resistance["xrgn1"] == pytest.approx(300e3, rel=0.01)
    assert read["xcyp2"] == pytest.approx(20e-15, rel=0.01)


# GATE BIAS

def test_the_replica_gives_the_design_level_at_tt():
    bias = search.bias_of(design(level_n_v=0.7, level_p_v=0.55))
    assert bias.levels["tt"] == pytest.approx((0.7, 0.55), abs=1e-6)


def test_the_replica_tracks_the_threshold_over_the_corners():
    bias = search.bias_of(design(level_n_v=0.6, level_p_v=0.6))
    for index in (0, 1):
        assert bias.levels["ss_cold"][index] > bias.levels["tt"][index] > bias.levels["ff_hot"][index]


def test_the_replica_resistance_at_the_bench_current_agrees_with_the_fitted_one():
    bias = search.bias_of(design(level_n_v=0.4, level_p_v=0.4))
    # The fit is of a 10 um by 1 um device, the tables of the 0.45 um unit
    assert bias.resistances["tt"][0] == pytest.approx(replica.resistance("tt", "nmos"), rel=0.05)
    assert bias.resistances["tt"][1] == pytest.approx(replica.resistance("tt", "pmos"), rel=0.05)


def test_a_level_that_no_current_reaches_fails():
    with pytest.raises(search.SearchError, match="does not carry"):
        search.replica_level("nmos", "ss_cold", 1e-9, 150e-9)


@pytest.mark.parametrize("kind,model,corner", [("nmos", "sg13_hv_nmos", "ss_cold"), ("pmos", "sg13_hv_pmos", "ff_hot")])
def test_the_replica_level_against_a_diode_in_ngspice(tmp_path, kind, model, corner):
    # Second simulation: one table unit, diode-connected, carrying the current that gives 0.65 V at tt.
    # The unit is drawn as the tables hold it, since a narrower device of the same share would add
    # narrow-channel effects that the width scaling of the tables does not hold.
    unit = tables.UNITS[kind]
    sense = search.SENSE[kind]
    current = abs(float(tables.load(kind, "tt").current(np.array([sense * 0.65]), np.array([sense * 0.65]))[0]))
    share = search.replica_share(kind, 0.65, current)
    assert share == pytest.approx(1.0)
    level, resistance = search.replica_level(kind, corner, share, current)
    geometry = f"w={unit.width:.6g} l={tables.LENGTH:.6g} ng={unit.fingers}"
    if kind == "nmos":
        lines = [f"XM1 d d 0 0 {model} {geometry}", "I1 0 d dc {i}", ".param i=%.9g" % current]
        reading = "v(d)"
    else:
        lines = ["Vtop top 0 3.0", f"XM1 d d top top {model} {geometry}", "I1 d 0 dc {i}", ".param i=%.9g" % current]
        reading = "3.0 - v(d)"
    deck = "\n".join(["diode-connected replica unit"] + ngspice.corner_lines(corner) + lines + [
        ".control", "op", f"let level = {reading}", "echo first = $&level",
        f"alterparam i={1.01 * current:.9g}", "reset", "op", f"let level = {reading}", "echo second = $&level",
        ".endc", ".end", ""])
    result = ngspice.run(deck, tmp_path / kind, raw=False)
    first, second = result.figures["first"], result.figures["second"]
    assert first == pytest.approx(level, abs=0.005)
    assert (second - first) / (0.01 * current) == pytest.approx(resistance, rel=0.05)


# SLOW NODES

def test_the_first_cut_reproduces_the_slow_node_table_of_its_note(tmp_path):
    from micawave import steady

    first = search.design_of(SCHEMATIC_NETLIST)
    resistances = search.bench_resistances()
    written = steady.read_slow_nodes(search.slow_note(first, resistances, tmp_path / "note.md"))
    table = steady.read_slow_nodes(search.bench.NOTE)
    for mode in search.MODE_TYPES:
        for corner in search.UNBIASED_CORNERS:
            assert written[mode][corner] == pytest.approx(table[mode][corner], rel=0.01)


def test_a_smaller_cy_and_rg_shorten_the_gate_modes(tmp_path):
    from micawave import steady

    first = search.design_of(SCHEMATIC_NETLIST)
    small = dataclasses.replace(first, cy_n_side_m=6e-6, rg_n_length_m=20e-6)
    resistances = search.bench_resistances()
    written = steady.read_slow_nodes(search.slow_note(small, resistances, tmp_path / "note.md"))
    table = steady.read_slow_nodes(search.bench.NOTE)
    ratio = written["NMOS gates with the bench replica"]["tt"] / table["NMOS gates with the bench replica"]["tt"]
    expected = ((20e-6 * search.RHIGH_OHM_PER_M + 2 * resistances["tt"][0]) * (search.cmim_capacitance(6e-6) + 22.2594e-15)
                / ((220511 + 2 * resistances["tt"][0]) * (499.772e-15 + 22.2594e-15)))
    assert ratio == pytest.approx(expected, rel=1e-3)
    assert written["PMOS gates with the bench replica"]["tt"] == pytest.approx(
        table["PMOS gates with the bench replica"]["tt"], rel=1e-3)


# APPLY

# THE ACCEPTED DESIGN OF MAKE SEARCH

def accepted():
    import tomllib

    with open(ROOT / "benches" / "search.toml", "rb") as handle:
        return tomllib.load(handle)


def test_the_accepted_design_reads_back_and_passes_its_checks():
    search.read_sizes(ROOT / "benches" / "search.toml").check()


def test_the_accepted_design_met_the_aim_of_the_search_on_its_schematic():
    confirmed = accepted()["confirmed"]
    for corner in search.CORNERS:
        assert confirmed[f"vterm_max_v_{corner}"] <= 3.3
        assert confirmed[f"pce_pct_{corner}"] >= 55.0
        assert confirmed[f"vout_v_{corner}"] >= 1.1
    assert all(confirmed[f"unbiased_vout_v_{corner}"] >= 1.1 for corner in search.UNBIASED_CORNERS)
    assert confirmed["psrr_10k_db"] >= 40.0 and confirmed["draw_ua"] <= 1.0


def accepted_vs_bench():
    import tomllib

    with open(ROOT / "tests" / "cases" / "accepted_vs_bench.toml", "rb") as handle:
        return {row["corner"]: row for row in tomllib.load(handle)["corner"]}


def test_the_accepted_design_is_predicted_within_the_stated_error():
    # make accepted-vs-bench: the design in the two-finger form, predicted and settled behind the
    # predicted matches at both binding points, and unbiased at -10 dBm into 100 kOhm
    rows = accepted_vs_bench()
    assert sorted(rows) == sorted(search.CORNERS)
    for corner, row in rows.items():
        assert predict.within_stated_error(row["predicted_pce_pct"], row["predicted_objective_vout_v"],
                                           row["settled_pce_pct"], row["settled_objective_vout_v"])[2], corner
        for name in ("vout_v", "unbiased_vout_v"):
            error = (row[f"predicted_{name}"] - row[f"settled_{name}"]) / row[f"settled_{name}"]
            assert abs(error) <= predict.VOUT_ERROR, (corner, name)


@pytest.mark.xfail(strict=True, reason="the PMOS gate mode of several hundred cycles is disturbed again at every "
                                       "release of vout, so the confirmation runs take 480 to 970 cycles (review O1)")
def test_the_accepted_design_settles_within_the_budget():
    confirmed = accepted()["confirmed"]
    cycles = {key: value for key, value in confirmed.items() if key.startswith("cycles_")}
    assert len(cycles) == 2 * len(search.CORNERS) + len(search.UNBIASED_CORNERS)
    assert max(cycles.values()) <= 480


def test_the_biased_replica_takes_the_tables_where_they_hold_and_n_vt_over_i_elsewhere():
    bias = search.bias_of(design(current_n_a=100e-9, current_p_a=75e-9))
    resistances = bias.biased()
    assert set(resistances) == set(search.UNBIASED_CORNERS)
    assert resistances["ss_cold"] == bias.resistances["ss_cold"]
    assert resistances["fs_cold"] == bias.unbiased["fs_cold"]
    assert resistances["sf_hot"][1] == pytest.approx(replica.resistance("sf_hot", "pmos") * 150 / 75)


def test_the_figures_of_a_sizes_file_read_back_as_toml():
    import tomllib

    values = figures() | {"match": {"objective": [60e-9, 175e-15]}, "vterm_3dbm_v": {"10k": 4.6, "100k": None}}
    text = "\n".join(cli._figure_table("predicted", values))
    table = tomllib.loads(text)["predicted"]
    assert table["objective_lseries_h"] == 60e-9 and table["objective_cshunt_f"] == 175e-15
    assert table["vout_v_ss_cold"] == 1.6 and table["vterm_3dbm_v_10k"] == 4.6
    assert "vterm_3dbm_v_100k" not in table
