# CI time table

CI must end within 60 minutes on a two-core machine. Every ngspice run takes one thread, and signoff runs one bench command a core. The table below is built from one-core measurements: each rf and psrr run of `signoff run signoff/rfdc.toml` prints the ngspice CPU time of all its simulations as `cpu_s` and each rf run its cycles as `cycles`, and `make ci-times` (`benches/ci_times.py`) reads them back from the run folders together with the line that the steady-state check writes for every final run. The figures are from the signoff run in `.ci/run` on a clean clone of the change that drew every rectifier device as two-finger instances and the first cut on the floor plan of rows of their own pitch, on the extracted `rfdc_rect` at a step of T/200.

## Runs on rfdc_rect

| rf run | Corner | Cycles | CPU | CPU a cycle | Final runs |
|---|---|---|---|---|---|
| 0 dBm into 10 kOhm | tt | 280 | 24.8 s | 88.6 ms | 200 accepted |
| 0 dBm into 10 kOhm | ss_cold | 280 | 23.7 s | 84.6 ms | 200 accepted |
| 0 dBm into 10 kOhm | ff_hot | 280 | 23.9 s | 85.4 ms | 200 accepted |
| 0 dBm into 10 kOhm | sf_hot | 280 | 24.8 s | 88.6 ms | 200 accepted |
| 0 dBm into 10 kOhm | fs_cold | 280 | 23.9 s | 85.4 ms | 200 accepted |
| -10 dBm into 100 kOhm | tt | 310 | 26.0 s | 83.9 ms | 200 accepted |
| -10 dBm into 100 kOhm | ss_cold | 310 | 26.4 s | 85.2 ms | 200 accepted |
| -10 dBm into 100 kOhm | ff_hot | 280 | 24.1 s | 86.1 ms | 200 accepted |
| +3 dBm into 10 kOhm | tt | 280 | 23.0 s | 82.1 ms | 200 accepted |
| +3 dBm into 10 kOhm | ss_cold | 280 | 22.6 s | 80.7 ms | 200 accepted |
| +3 dBm into 10 kOhm | ff_hot | 280 | 24.7 s | 88.2 ms | 200 accepted |
| +3 dBm into 100 kOhm | tt | 280 | 23.4 s | 83.6 ms | 200 accepted |
| +3 dBm into 100 kOhm | ss_cold | 480 | 38.9 s | 81.0 ms | 200 refused for drift, 200 accepted |
| +3 dBm into 100 kOhm | ff_hot | 280 | 24.9 s | 88.9 ms | 200 accepted |

Every rf run is accepted within the budget of 480 cycles, which the rows `rect_cycles_0dbm`, `rect_cycles_m10dbm` and `rect_cycles_3dbm` hold, and the median run takes 280 cycles against the aim of 300. Thirteen runs are accepted on their first final run, and at +3 dBm into 100 kOhm and ss_cold the first final run is refused for drift and accepted on its first restart. The 14 rf runs take 355 s of CPU, with a median of 24.4 s a run and 85 ms a cycle, and the 9 psrr runs take 0.18 to 0.19 s each, 1.7 s in all.

The CPU time of a cycle varies by 15 to 25 % between runs of the same netlist on this machine. The signoff run of the held start read 79 to 94 ms a cycle and the one before this change 64 to 69 ms. Run back to back, a plain transient of 100 cycles costs 72.1 ms a cycle on the first cut as the earlier floor plan drew it and 74.4 ms on the present one (`benches/cycle_cost.py`), so the new floor plan does not change the cost.

## Cost of a cycle of the designs

`benches/cycle_cost.py` runs a plain transient of 100 cycles at 0 dBm into 10 kOhm behind the match of each netlist, three times one after the other on one core, and takes the median. Each figure below is the range of the runs made on a quiet machine in the session of this change (note "rfdc_rect", Schematic form).

| Netlist | PSP instances | CPU a cycle |
|---|---|---|
| extracted first cut | 16 | 74 to 94 ms |
| first cut, schematic in the two-finger form | 8 | 29.5 ms |
| extracted accepted design of `benches/search.toml` | 104 | 304 to 334 ms |
| accepted design, schematic in the two-finger form | 52 | 159.6 ms |

A cycle of the extracted accepted design costs 3.5 to 4 times one of the extracted first cut, and about twice one of its own schematic, because the extraction gives every one of its 100 PMOS fingers an instance of its own.

## Projection for rfdc_top

Once `rfdc_top` exists, the locked rows imply about 115 rf runs (80 of them mismatch samples), 135 psrr runs, 180 start-up runs and 45 bias runs, plus extraction and the faults, and the neighbour row adds 5 neighbour runs. The projection counts every bench at its largest allowed count. An rf run counts at the budget of 480 cycles. A neighbour run settles the rf bench first and then judges an 8-period window of 720 RF cycles, so it counts at 1200 cycles. Both take the median CPU time of a cycle of this run (85 ms), and a psrr run takes the median psrr run (0.18 s). A cycle of the extracted `rfdc_top` is assumed to cost the same as one of `rfdc_rect`, or twice as much, until the top cell is drawn.

| One cycle of rfdc_top | rf, neighbour and psrr at the budget | Left of 60 minutes | The same at the median of 280 cycles | Left of 60 minutes |
|---|---|---|---|---|
| as the extracted first cut (85 ms) | 43.7 min | 16.3 min | 26.6 min | 33.4 min |
| twice the extracted first cut | 87.2 min | none, 27.2 min over | 53.1 min | 6.9 min |
| as the extracted accepted design (334 ms) | 170.4 min | none, 110.4 min over | | |

The accepted design row comes from `make ci-times CYCLE_MS="accepted_extracted=333.8"`, the same counts at the cost of a cycle of `benches/cycle_cost.py`. A core of 104 PSP instances cannot go under signoff in CI, so the search must hold the instance count of the core to a bound from this table before its design is laid out. The extracted first cut is 16 instances, and the rf, neighbour and psrr runs alone fit 60 minutes only up to about 115 ms a cycle at the budget, which a core of about 27 instances would reach if the cost grew in a straight line with the instance count between these two designs.

The start-up and bias benches are not built, so their 225 runs, the extraction and the faults are not timed, and they must fit in what is left. At the budget the projection fits only if a cycle of the top costs what one of the first cut costs and the rest takes under 16.3 minutes, so `miss:ci_time_projection` stays in `signoff/pending`, narrowed to these figures. It closes when the top cell and the start-up and bias benches are timed.
