import pytest

from bench_scripts import load

cycle_cost = load("cycle_cost")
ROOT = cycle_cost.ROOT


@pytest.mark.parametrize("text", ["first_cut", "first_cut=netlist.spice", "=a.spice=b.toml", "a=b=c=d"])
def test_a_garbled_cell_fails(text):
    with pytest.raises(SystemExit, match="is not NAME=NETLIST=MATCH"):
        cycle_cost.main([text])


def test_too_short_a_run_fails():
    with pytest.raises(SystemExit, match="at least 10 cycles"):
        cycle_cost.main(["a=b=c", "--cycles", "9"])


def test_a_missing_netlist_or_match_fails(tmp_path):
    with pytest.raises(SystemExit, match="no netlist"):
        cycle_cost.main([f"cell={tmp_path / 'missing.spice'}={ROOT / 'benches' / 'match.toml'}"])
    with pytest.raises(SystemExit, match="cycle_cost: cell: "):
        cycle_cost.main([f"cell={ROOT / 'tests' / 'cases' / 'rfdc_rect.spice'}={tmp_path / 'missing.toml'}"])


def test_the_cost_of_a_cycle_is_the_median_run_over_its_cycles(monkeypatch, tmp_path, capsys):
    # three short runs of the first cut's schematic; the figure is the median CPU time over the cycles
    monkeypatch.setattr(cycle_cost, "FOLDER", tmp_path)
    netlist, matches = ROOT / "tests" / "cases" / "rfdc_rect.spice", ROOT / "benches" / "match.toml"
    assert cycle_cost.main([f"cell={netlist}={matches}", "--cycles", "10"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    seconds = sorted(float(value) for value in printed["cell_cpu_s"].split(", "))
    assert len(seconds) == 3 and seconds[0] > 0
    assert float(printed["cell_cycle_ms"]) == pytest.approx(1000 * seconds[1] / 10, abs=0.6)
