# CI time table

CI must end within 60 minutes on a two-core machine. Every ngspice run takes one thread, and signoff runs one bench command a core. The table below is built from one-core measurements: each rf and psrr run of `signoff run signoff/rfdc.toml` prints the ngspice CPU time of all its simulations as `cpu_s` and each rf run its cycles as `cycles`, and `make ci-times` (`benches/ci_times.py`) reads them back from the run folders together with the line that the steady-state check writes for every final run. The figures are from the signoff run in `.ci/run` on a clean clone of the change that brought the regula falsi, the stored guess and the cycles rows to the steady-state start, on the extracted `rfdc_rect` at a step of T/200.

## Runs on rfdc_rect

| rf run | Corner | Cycles | CPU | CPU a cycle | Final runs |
|---|---|---|---|---|---|
| 0 dBm into 10 kOhm | tt | 280 | 19.1 s | 68.2 ms | 200 accepted |
| 0 dBm into 10 kOhm | ss_cold | 280 | 19.4 s | 69.3 ms | 200 accepted |
| 0 dBm into 10 kOhm | ff_hot | 280 | 19.0 s | 67.9 ms | 200 accepted |
| 0 dBm into 10 kOhm | sf_hot | 280 | 19.4 s | 69.3 ms | 200 accepted |
| 0 dBm into 10 kOhm | fs_cold | 280 | 19.4 s | 69.3 ms | 200 accepted |
| -10 dBm into 100 kOhm | tt | 310 | 20.2 s | 65.2 ms | 200 accepted |
| -10 dBm into 100 kOhm | ss_cold | 310 | 21.3 s | 68.7 ms | 200 accepted |
| -10 dBm into 100 kOhm | ff_hot | 280 | 18.1 s | 64.6 ms | 200 accepted |
| +3 dBm into 10 kOhm | tt | 280 | 18.3 s | 65.4 ms | 200 accepted |
| +3 dBm into 10 kOhm | ss_cold | 280 | 18.8 s | 67.1 ms | 200 accepted |
| +3 dBm into 10 kOhm | ff_hot | 280 | 18.7 s | 66.8 ms | 200 accepted |
| +3 dBm into 100 kOhm | tt | 280 | 18.0 s | 64.3 ms | 200 accepted |
| +3 dBm into 100 kOhm | ss_cold | 480 | 31.1 s | 64.8 ms | 200 refused for drift, 200 accepted |
| +3 dBm into 100 kOhm | ff_hot | 280 | 18.8 s | 67.1 ms | 200 accepted |

Every rf run is accepted within the budget of 480 cycles, which the rows `rect_cycles_0dbm`, `rect_cycles_m10dbm` and `rect_cycles_3dbm` now hold, and the median run takes 280 cycles against the aim of 300. Thirteen runs are accepted on their first final run. Each run starts from the `vout` that `micawave match` stored beside its match, and the -10 dBm runs at tt and ss_cold spend one more held window of the regula falsi. At +3 dBm into 100 kOhm and ss_cold the first final run is refused for drift and accepted on its first restart. The 14 rf runs take 280 s of CPU, with a median of 19.1 s a run and 67 ms a cycle, and the 9 psrr runs take 0.12 to 0.19 s each, 1.5 s in all.

The CPU time of a cycle varies by about 15 % between runs of the same bench on this machine. The signoff run of the held start read 79 to 94 ms a cycle, and this one reads 64 to 69 ms.

## Projection for rfdc_top

Once `rfdc_top` exists, the locked rows imply about 115 rf runs (80 of them mismatch samples), 135 psrr runs, 180 start-up runs and 45 bias runs, plus extraction and the faults, and the neighbour row adds 5 neighbour runs. The projection counts every bench at its largest allowed count. An rf run counts at the budget of 480 cycles. A neighbour run settles the rf bench first and then judges an 8-period window of 720 RF cycles, so it counts at 1200 cycles. Both take the median CPU time of a cycle of this run (67 ms), and a psrr run takes the median psrr run (0.18 s). A cycle of the extracted `rfdc_top` is assumed to cost the same as one of `rfdc_rect`, or twice as much, until the top cell is drawn.

| One cycle of rfdc_top | rf, neighbour and psrr at the budget | Left of 60 minutes | The same at the median of 280 cycles | Left of 60 minutes |
|---|---|---|---|---|
| as rfdc_rect | 34.4 min | 25.6 min | 21.0 min | 39.0 min |
| twice rfdc_rect | 68.7 min | none, 8.7 min over | 41.8 min | 18.2 min |

The start-up and bias benches are not built, so their 225 runs, the extraction and the faults are not timed, and they must fit in what is left. At the budget the projection fits only if a cycle of the top costs what one of `rfdc_rect` costs and the rest takes under 25.6 minutes, so `miss:ci_time_projection` stays in `signoff/pending`, narrowed to these figures. It closes when the top cell and the start-up and bias benches are timed.
