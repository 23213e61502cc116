import math
from pathlib import Path

import numpy as np
import pytest

from micawave import match
from micawave.bench import MATCH, TEST_MATCH, RfBench, describe, settled_run, start_guess
from micawave.ngspice import SpiceError
from micawave.steady import Job, judge, whole_cycles

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "rfdc_rect.spice"
CASES = ROOT / "tests" / "cases"

CUT_CYCLES = 20


@pytest.fixture(scope="module")
def settled(tmp_path_factory):
    assert NETLIST.is_file(), "make netlist writes build/netlist/rfdc_rect.spice"
    point = match.lookup(match.read(MATCH), 0.0, 10e3, 900e6)
    bench = RfBench(netlist=NETLIST, folder=tmp_path_factory.mktemp("rf_tt"), lseries=point.lseries_h,
                    cshunt=point.cshunt_f)
    return bench, point, settled_run(bench, start_guess(bench))


def test_real_run_settles_from_the_accelerated_start(settled):
    bench, _, result = settled
    print("\n".join(describe(result)))
    figures = bench.figures(result.waves, 1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    assert result.verdict.settled


def test_real_run_cut_after_20_cycles_is_refused(settled):
    bench, _, result = settled
    time = result.waves.time
    keep = time < (CUT_CYCLES + 0.5) * bench.period
    verdict = judge(time[keep], {name: values[keep] for name, values in result.waves.values.items()},
                    bench.period, bench.nodes(), CUT_CYCLES)
    print("\n".join(verdict.lines()))
    if verdict.settled:
        print(f"refused case accepted: the real run cut after {CUT_CYCLES} cycles")
    assert verdict.cycles == CUT_CYCLES
    assert not verdict.settled


def test_cycle_mean_against_the_raw_points(settled):
    # the resampled mean of the last cycle against a trapezoid on the points ngspice wrote
    bench, _, result = settled
    time, vout = result.waves.time, result.waves.values["vout"]
    first, count = whole_cycles(time, bench.period)
    start, end = (first + count - 1) * bench.period, (first + count) * bench.period
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, vout)
    reference = np.trapezoid(values, points) / bench.period
    assert bench.figures(result.waves, 1)["vout_v"] == pytest.approx(reference, rel=1e-4)


def test_bench_stops_on_a_netlist_without_the_gates(tmp_path):
    text = (CASES / "rfdc_rect.spice").read_text().replace("gp1", "gpa")
    netlist = tmp_path / "renamed.spice"
    netlist.write_text(text)
    bench = RfBench(netlist=netlist, folder=tmp_path / "runs", **TEST_MATCH)
    with pytest.raises(SpiceError, match="no net xdut.gp1 in the netlist"):
        bench.simulate([Job("start1", {"vout": 2.0}, 40)])
    assert not (tmp_path / "runs" / "start1" / "ngspice.log").exists()


def test_bench_without_its_netlist_fails(tmp_path):
    bench = RfBench(netlist=tmp_path / "absent.spice", folder=tmp_path / "runs", **TEST_MATCH)
    with pytest.raises(SpiceError, match="no netlist"):
        bench.simulate([Job("start1", {"vout": 2.0}, 40)])


def test_start_guess_of_the_pce_row():
    bench = RfBench(netlist=NETLIST, folder=Path("unused"), power_dbm=0.0, rload=10e3)
    # 45 % of 1 mW into 10 kOhm
    assert start_guess(bench) == pytest.approx(math.sqrt(0.45e-3 * 10e3))
