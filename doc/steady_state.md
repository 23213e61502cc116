# Steady state on ngspice transients

ngspice has no harmonic balance, so a settled transient is the reference for every rf figure. `micawave.steady` decides whether a run has settled, and `micawave.ngspice` runs the decks and reads their raw files back. No figure of an rf bench is taken from a run that the check has not accepted.

## The check

Cycles are counted from t = 0, the phase origin of the source, and each whole cycle is resampled onto 64 uniform points. The cycle mean and the complex harmonics 1 to 5 of every followed net come from the extractor of the harmonic core (`micawave.harmonics.components`). The check reads the last `window` cycles of a run and fits a straight line over them to every quantity it follows. The fitted slope is the mean change per cycle.

| Quantity | Judged against | Limit |
|---|---|---|
| Harmonics 1 to 5 of `rfp`, `rfn` and the gates | the mean fundamental of the same net | under 1e-4 a cycle, complex change |
| Harmonics 1 to 5 of `vout` | the mean of `vout` | under 1e-4 a cycle, complex change |
| Drift still to come of the means of `vout` and the gates | tau times the fitted slope | under 0.2 % of `vout` |
| Drift of a bias-filter node | its own filter tau times its slope | under 0.2 % of `vout` |
| Noise on a fitted slope | tau times its standard error | under a tenth of the drift bound |

A run that fails a harmonic or a drift limit is refused. A run that passes both while the slope noise of a followed mean, times its tau, is a tenth of the drift bound or more is undecided, and the check raises `WindowError` instead of accepting it. The noise is the standard error of the fitted slope from the residuals of the fit. The shortest window is 8 cycles. No decay ratio is extrapolated.

Harmonics are judged against one scale per net, not against themselves, because a balanced cell leaves harmonics 1, 3 and 5 of `vout` at solver noise. Their change is a complex difference, so the wandering phase of a harmonic at noise level does not count.

For `vout` and the gate means, tau is the longest of the modes that the start leaves disturbed at the run's corner: the bench's storage capacitor with its load, and the common mode of the gates through Rg and the bench replica with Cy, from the slow-node table of the rfdc_rect note (Slow nodes). The table is read from the note itself, in RF cycles at 900 MHz, and scaled to the run's frequency. The check stops with an error when the note, its section or a corner of the table is missing. A bias-filter node joins the followed nets with its own tau once `rfdc_gate` exists.

The PMOS gate means are the slowest quantity after a restart. Their bias `vbp` is taken against `vout`, so they follow every move of `vout` through Rg and the replica resistance with Cy.

## The accelerated start

In periodic steady state no capacitor carries a mean current and the gates draw none, so the mean of each gate equals the level behind its Rg (`vbn`, or `vout` less `vbp`). Once `vout` is known, the gates are known too, except for the kick that the match gives them as it rings up. The start therefore finds `vout` with the gates out of the way and then cancels the kick.

| Run | Cycles | `vout` | Slow nodes start at | Read from its later half |
|---|---|---|---|---|
| `start1`, `start2` | 25 each, side by side | held by a source at the guess less and plus its stated error, the lower never under the start voltage of the reference plus 10 % | their level | current of the source, kick of each slow node, running mean of `xp` and `xn` |
| `check` | 30 | held at the secant of the two start windows | their level less the kick interpolated to the secant | the current left, the kick again, the residual noise |
| `final0` | 200 | held at the Newton step from the check window for 20 cycles, then free | their level less the kick of the check window | judged over its last 100 cycles |

1. The source current of a held window is the output current of the cell less the load current at that `vout`. A secant through the two start windows gives the `vout` at which it is zero.
2. The kick of a slow node is its deviation from its level, fitted over the later half of the window as K exp(-t / tau) on its own mode (NMOS or PMOS gates with the bench replica, from the slow-node table) and taken back to t = 0, less the deviation it started with. At tt and 0 dBm on the extracted cell it is -5 to -7 mV on the NMOS gates and +10 to +12 mV on the PMOS gates.
3. In the start windows the gates still carry their kick, which moves the current by 0.5 to 1.1 uA, 0.2 to 0.4 % of `vout`. The check window starts every slow node at its level less the kick, so its current is that of the settled gates. One Newton step from it, with the slope of the parabola through the three windows, gives the start of the final run, and that slope gives the output conductance. `vout` relaxes on its own mode, the storage capacitor over the load in parallel with the output conductance: 17 to 30 cycles at 0 and +3 dBm, 62 to 74 cycles at -10 dBm into 100 kOhm.
4. The final run holds `vout` at its start through a switch for the 20 cycles in which the match rings up and then releases it. A free start lets `vout` dip by 120 mV at 0 dBm while the match rings up, and the PMOS gates then take a kick of +4.5 mV instead of the +11.4 mV read in the held windows. `xp` and `xn` start at their running mean, read in the held windows, and not at half of `vout`.
5. The first final window is 100 cycles, or longer when the residual noise of the check window needs it to resolve the bound at the longest mode with half the allowed slope noise. The noise comes from the third differences of the cycle means, which take out what is left of the ring-up.
6. A run refused for drift restarts with the same number of cycles. `vout` starts at the mean of the window plus its own mode times its slope, the own mode refreshed from the storage current of the refused run. Each gate starts at x0 + tau s exp(t_mid / tau) on its own mode, where s is the slope over the window and t_mid its middle, which cancels what is left of the kick. Each step is held to three times the largest excursion of that mean in the run. An undecided run is lengthened instead, by at least half, so that the slope noise falls to half its limit, because a better start does not lower the noise on a window of fixed length. After three restarts the start fails with its cycle count and the reason, and every final run writes whether drift, a harmonic or noise refused it.

The budget is 280 cycles for a run that the first final window settles and 480 with one restart. The acceptance bound of the check still uses the longest mode, never the own modes. Every probe and `.ic` target is checked against the netlist before ngspice starts, because ngspice only warns about an `.ic` on a missing node and runs on. Until the first cut or the predictor supplies a guess, the guess is the `vout` that the load would see at the 45 % PCE of the pce_0dbm row, sqrt(0.45 P R), which is 2.12 V at 0 dBm into 10 kOhm, with a stated error of 30 %. At +3 dBm into 100 kOhm that guess is 9.5 V against a settled 5.3 to 5.5 V, so both start windows lie above the end and the secant misses by 5 %. The check window then takes the Newton step, and the run needs one restart (Design review, H5).

## Runs

`micawave.ngspice.run` writes a deck, the kit's `.spiceinit` with `set num_threads=1`, and the files the deck includes into a run folder of its own, and starts `ngspice -b` with PDK=ihp-sg13g2. `run_many` runs jobs on a pool with one worker a core, and refuses two jobs in one folder. The corners select the sections of cornerMOShv, cornerRES and cornerCAP.

| Corner | MOS | rhigh | cap_cmim | Temperature |
|---|---|---|---|---|
| tt | mos_tt | res_typ | cap_typ | 27 C |
| ss_cold | mos_ss | res_wcs | cap_wcs | -40 C |
| ff_hot | mos_ff | res_bcs | cap_bcs | 85 C |
| sf_hot | mos_sf | res_typ | cap_typ | 85 C |
| fs_cold | mos_fs | res_typ | cap_typ | -40 C |

A run fails with the line that showed the fault when ngspice prints an error, a failed measure, a time step too small, an aborted analysis, an `.ic` on a missing node or the note that it skips `.meas` beside a raw file, and when it exits non-zero. A missing, truncated or garbled raw file, or a vector that it does not hold, fails as well.

## The real run

The rf bench of the rfdc_rect note (Benches) drives the cell from the balun source through the bench match, with the bench bias of 0.4 V behind the replica resistances, 5 pF and 10 kOhm on `vout`, and a step of T/200. `tests/test_steady_run.py` runs it on the `rfdc_rect` schematic at tt and 0 dBm behind the match of `benches/match.toml`, which was sized on the extracted cell (`make pytest`). The figures are those the test prints, from the last cycle of the accepted run.

| Figure | Value |
|---|---|
| Start windows | held at 1.485 V and 2.758 V, 240.1 uA and -76.4 uA |
| Check window | held at the secant of 2.4504 V, 3.30 uA |
| Final start | 2.4633 V, own mode of `vout` 17.6 cycles |
| Cycles in all | 280, the first final run accepted |
| `vout` | 2.46726 V |
| PCE | 60.87 % |
| Input impedance | 1577.2 - j2612.5 Ohm |
| Worst drift | 8.1e-4 of `vout` (`gp2` mean) |
| Worst harmonic change | 1.3e-6 a cycle (`gp2` fundamental) |
| Slope noise | 1.1e-2 of the drift bound |

The same run cut after 20 cycles and judged over those 20 is refused, with a drift of 0.10 of `vout` and a change of 1.2e-2 a cycle in the fundamental at `rfp`. On the extracted cell every rf run of the signoff run is accepted within 480 cycles (note "CI time table").

## Benchmark

`make steady-benchmark` (`benches/steady_benchmark.py`) runs the rf bench on the extracted cell at tt in three ways at both binding points, each run on one thread side by side with the others, three times each, and compares the median CPU time of the ngspice runs.

- The accelerated start, as above.
- A plain transient from the operating point with `vout` at 0.05 V, judged by the same check over every 100-cycle window and stopped at the first window it accepts. One search run of 8000 cycles finds that window, and the three timed runs end on it. A plain run with no accepted window within 8000 cycles has failed.
- A fixed transient of 2000 cycles from `vout` at 0 V.

Each way's figures come from its last 100 cycles. The figures below are from one run of `make steady-benchmark` on the eight-core machine of this project, at T/200.

| Figure | 0 dBm, 10 kOhm: accelerated | plain | fixed | -10 dBm, 100 kOhm: accelerated | plain | fixed |
|---|---|---|---|---|---|---|
| Cycles | 280 | 2900 | 2000 | 280 | 4100 | 2000 |
| CPU time (median of three) | 24.5 s | 233.2 s | 146.1 s | 21.3 s | 322.6 s | 147.4 s |
| CPU ratio against the accelerated start | | 9.53 | 5.97 | | 15.15 | 6.92 |
| PCE | 65.467 % | 65.421 % | 65.041 % | 35.173 % | 35.109 % | 33.163 % |
| `vout` | 2.55865 V | 2.55774 V | 2.55032 V | 1.87544 V | 1.87375 V | 1.82106 V |
| Input impedance (Ohm) | 965.2 - j2161.7 | 964.4 - j2160.3 | 958.4 - j2149.4 | 331.3 - j2866.7 | 331.5 - j2865.3 | 338.9 - j2832.2 |

The ratio against the plain transient is 9.5 at 0 dBm and 15.2 at -10 dBm, over the 5 required at both points. The aim of 10 is met at -10 dBm and missed at 0 dBm. The accelerated and plain ways agree within 0.18 % in PCE, `vout` and the input impedance at both points. The fixed read does not agree, because 2000 cycles do not settle the cell. It lies 0.65 % low in PCE at 0 dBm and 5.7 % low at -10 dBm, where C R_L is 450 cycles and the gate modes reach 366 cycles. That miss is listed in `signoff/pending` as `miss:steady_benchmark_fixed_read`. The run took 18 minutes on eight cores.

## Synthetic cases

`tests/test_steady.py` (`make steady`) holds the cases of the plan on synthetic runs of a balanced cell, 100 points a cycle.

| Case | Result |
|---|---|
| Settled exponential tail | accepted |
| 1000-cycle tail 1 % from its end, under 1e-4 a cycle | refused, drift 7.8e-3 of `vout` |
| Filter node 20 mV from its end, 1000 cycles, 0.2 uV of noise a cycle | refused |
| The same node 0.5 mV from its end | accepted |
| Drift at 0.995 and 1.005 of the bound | accepted, refused |
| Odd harmonics of `vout` at 1e-8 of the fundamental | accepted |
| Fundamental growing 3e-4 a cycle under a flat mean | refused |
| `vout` restarted 0.5 % off on a 100-cycle mode | accepted after 140 cycles with its own tau, 460 with a 1000-cycle tau |
| A gate that follows 0.3 of the transient of `vout` in free runs (B1) | started within 0.1 mV of its level less its kick, the first final run accepted at 280 cycles, while a free window misreads the kick by 45 mV |
| `vout` on a 280-cycle own mode beside a 450-cycle storage mode, its free end 0.5 % above the held one (B2) | refused once, accepted on the first restart at 480 cycles; the restart by the storage mode lands 4.6 mV from the end, by the own mode 0.02 mV |
| 1 mV of noise on the cycle means of `vout` (B3) | the 100-cycle window undecided, lengthened to 270 cycles and accepted; the same run repeated at 100 cycles still undecided |
| A guess of 1.2 V with 30 % error and a floor of 1.1 V (B4) | lower window raised to 1.1 V; 1.1001 V kept; both windows under the floor an error |
| Held window of a linear cell | current 18 uA and the kick of -10 mV against a hand calculation |
| Newton step on a parabola through three windows | root within 0.1 mV; the chord where the parabola rises; a step under 0 V an error |
| Noise window at its limit and just past it | 150 and 151 cycles |
| Plain run 10 % below its end on a 200-cycle mode | first accepted 100-cycle window ends at cycle 900, as a hand calculation gives |
| A run that never settles, or whose every window is undecided | no window accepted |
| A run that fails every final run | error after three restarts with its cycles and one history line a run |
| A restart whose tau times slope would reach 6.6 V | held to three excursions of the refused run |
| A restart without a start value for a slow node, a held window without the hold current, a current that rises with `vout`, a plain run shorter than a window | error |
| NaN, an empty run, time going backwards or standing still, a window longer than the run or too noisy, a missing node | error |
| A missing note, section or table, a garbled table | error |

The planted fault `first_cycle_read` makes the check accept the first cycle of every run. The tests then print "refused case accepted" and fail.
