# CI time table

CI must end within 60 minutes on a two-core machine. Every ngspice run takes one thread, and signoff runs one bench command a core. The table below is built from one-core measurements: each rf and psrr run of `signoff run signoff/rfdc.toml` prints the ngspice CPU time of all its simulations as `cpu_s` and each rf run its cycles as `cycles`, and `make ci-times` (`benches/ci_times.py`) reads them back from the run folders together with the line that the steady-state check writes for every final run. The figures are from the signoff run of the change that brought the held start of the steady-state check, on the extracted `rfdc_rect` at a step of T/200.

## Runs on rfdc_rect

| rf run | Corner | Cycles | CPU | CPU a cycle | Final runs |
|---|---|---|---|---|---|
| 0 dBm into 10 kOhm | tt | 280 | 24.7 s | 88.2 ms | 200 accepted |
| 0 dBm into 10 kOhm | ss_cold | 280 | 23.5 s | 83.9 ms | 200 accepted |
| 0 dBm into 10 kOhm | ff_hot | 280 | 25.1 s | 89.6 ms | 200 accepted |
| 0 dBm into 10 kOhm | sf_hot | 280 | 24.1 s | 86.1 ms | 200 accepted |
| 0 dBm into 10 kOhm | fs_cold | 280 | 26.4 s | 94.3 ms | 200 accepted |
| -10 dBm into 100 kOhm | tt | 280 | 25.7 s | 91.8 ms | 200 accepted |
| -10 dBm into 100 kOhm | ss_cold | 280 | 24.5 s | 87.5 ms | 200 accepted |
| -10 dBm into 100 kOhm | ff_hot | 280 | 24.4 s | 87.1 ms | 200 accepted |
| +3 dBm into 10 kOhm | tt | 280 | 22.6 s | 80.7 ms | 200 accepted |
| +3 dBm into 10 kOhm | ss_cold | 280 | 22.5 s | 80.4 ms | 200 accepted |
| +3 dBm into 10 kOhm | ff_hot | 280 | 23.0 s | 82.1 ms | 200 accepted |
| +3 dBm into 100 kOhm | tt | 480 | 38.6 s | 80.4 ms | 200 refused for drift, 200 accepted |
| +3 dBm into 100 kOhm | ss_cold | 480 | 37.9 s | 79.0 ms | 200 refused for drift, 200 accepted |
| +3 dBm into 100 kOhm | ff_hot | 480 | 39.7 s | 82.7 ms | 200 refused for drift, 200 accepted |

Every rf run is accepted within the budget of 480 cycles, and the median run takes 280 cycles against the aim of 300. Eleven runs are accepted on their first final run. At +3 dBm into 100 kOhm the first final run is refused for the drift of a PMOS gate mean and accepted on its first restart, because there the held check window places `vout` 0.1 to 0.4 % below where the free cell settles (Design review, H5). Each run spends 80 cycles in its three held windows. The 14 rf runs take 383 s of CPU, with a median of 24.6 s a run and 85 ms a cycle, and the 9 psrr runs take 0.18 to 0.20 s each, 1.7 s in all.

The CPU time of a cycle varies by about 15 % between runs of the same bench on this machine. The first signoff run of this change read 72 to 76 ms a cycle, and this one reads 79 to 94 ms.

## Projection for rfdc_top

Once `rfdc_top` exists, the locked rows imply about 115 rf runs (80 of them mismatch samples), 135 psrr runs, 180 start-up runs and 45 bias runs, plus extraction and the faults, and the neighbour row adds 5 neighbour runs. The projection counts every bench at its largest allowed count. An rf run counts at the budget of 480 cycles. A neighbour run settles the rf bench first and then judges an 8-period window of 720 RF cycles, so it counts at 1200 cycles. Both take the median CPU time of a cycle of this run (85 ms), and a psrr run takes the median psrr run (0.19 s). A cycle of the extracted `rfdc_top` is assumed to cost the same as one of `rfdc_rect`, or twice as much, until the top cell is drawn.

| One cycle of rfdc_top | rf, neighbour and psrr at the budget | Left of 60 minutes | The same at the median of 280 cycles | Left of 60 minutes |
|---|---|---|---|---|
| as rfdc_rect | 43.6 min | 16.4 min | 26.6 min | 33.4 min |
| twice rfdc_rect | 86.9 min | none, 26.9 min over | 52.9 min | 7.1 min |

The start-up and bias benches are not built, so their 225 runs, the extraction and the faults are not timed, and they must fit in what is left. At the budget the projection fits only if a cycle of the top costs what one of `rfdc_rect` costs and the rest takes under 16.4 minutes, so `miss:ci_time_projection` stays in `signoff/pending`, narrowed to these figures. It closes when the top cell and the start-up and bias benches are timed.
