# CI time table

CI must end within 60 minutes on a two-core machine. Every ngspice run takes one thread, and signoff runs one bench command a core. The table below is built from one-core measurements: each rf and psrr run of `signoff run signoff/rfdc.toml` prints the ngspice CPU time of all its simulations as `cpu_s`, and `make ci-times` (`benches/ci_times.py`) reads them back from the run folders. The figures are from the signoff run of the change that brought the rf and psrr benches, on the extracted `rfdc_rect` at a step of T/200.

## Runs on rfdc_rect

| Bench run | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| rf, 0 dBm into 10 kOhm | 52.6 s | 53.0 s | 115.0 s | 113.0 s | 54.6 s |
| rf, -10 dBm into 100 kOhm | 114.0 s | 54.1 s | 115.0 s | | |
| rf, +3 dBm into 10 kOhm | 108.0 s | 50.7 s | 106.0 s | | |
| rf, +3 dBm into 100 kOhm | 108.0 s | 109.0 s | 106.0 s | | |
| psrr, each of 1.2, 2.0 and 3.3 V | 0.18 to 0.28 s | 0.17 to 0.18 s | 0.18 to 0.23 s | | |

A run that the check accepts on its first restart takes 680 cycles and 50 to 55 s. One that needs the second restart takes 1480 cycles and 105 to 115 s. One RF cycle of the extracted cell costs about 77 ms at T/200, five times the schematic's, because the layout splits each device into units and adds the rhigh segments and the wiring capacitances. The 14 rf runs take 1259 s of CPU in all and the 9 psrr runs 1.8 s, so the signoff of this change needs about 10.5 minutes of two cores for its benches.

## Projection for rfdc_top

Once `rfdc_top` exists, the locked rows imply about 115 rf runs (80 of them mismatch samples), 135 psrr runs, 180 start-up runs and 45 bias runs, plus extraction and the faults. The projection takes the median rf run of the table (107 s) and the median psrr run (0.18 s). A cycle of the extracted `rfdc_top` is assumed to cost the same as one of `rfdc_rect`, or twice as much, until the top cell is drawn.

| One cycle of rfdc_top | rf and psrr on two cores | Left of 60 minutes for start-up, bias, extraction and faults |
|---|---|---|
| as rfdc_rect | 102.7 min | none, 42.7 min over |
| twice rfdc_rect | 205.3 min | none, 145.3 min over |

The projection misses the 60 minutes by a wide margin, and the miss is listed in `signoff/pending`. The plan holds the rf run to about 20 s on the extracted top. Two things set the present cost. Each run simulates 680 or 1480 cycles, because the gate common mode through the replica relaxes over 300 to 410 cycles and a 200-cycle final run is refused at every point, and the ripple figure alone forces T/200 where T/100 would do for every other figure. A start that settles the gates before the final run, so that 280 cycles suffice, would bring the median run near 22 s and the projection near 21 minutes.

The start-up and bias benches are not built, so their runs are not timed.
