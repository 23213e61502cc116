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

1. Two start windows of 40 cycles run side by side from `.ic` values of `vout` 30 % below and above a guess.
2. The mean current into the storage capacitor is C times the fitted slope of the cycle means of `vout` over the later half of each window. A secant through the two points gives the `vout` at which it is zero.
3. The final run starts from that `vout` with `.ic`, never `uic`, and runs 200 cycles. The gates start at their operating point without RF, which the bench gives for the `vout` start. The check judges the later half of the run.
4. A refused or undecided final run is run again with twice the cycles (400, 800, 1600). After the third doubling the start fails with its cycle count and the remaining drift.
5. Each run after a refused one starts from values derived from the refused run (`restart_starts`). When the match rings up, the gate means take a kick of 10 to 20 mV and then relax over their slow mode. A gate that relaxes as x(t) = T + (x0 + K - T) exp(-t / tau) reaches T from the start x0 + tau s exp(t_mid / tau), where s is the slope fitted over the window and t_mid the middle of the window. `vout` starts at the end of the window plus tau times its slope. Each step is held to three times the largest excursion of that mean in the refused run, because the relaxation is only close to a single exponential.

`.ic` also sets `xp` and `xn` to half the start value of `vout`, because at -40 C the operating point does not converge with both nets between two off devices. Every probe and `.ic` target is checked against the netlist before ngspice starts, because ngspice only warns about an `.ic` on a missing node and runs on. Until the first cut supplies a guess, the guess is the `vout` that the load would see at the 45 % PCE of the pce_0dbm row, sqrt(0.45 P R), which is 2.12 V at 0 dBm into 10 kOhm.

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

The rf bench of the rfdc_rect note (Benches) drives the cell from the balun source through the bench match, with the bench bias of 0.4 V behind the replica resistances, 5 pF and 10 kOhm on `vout`, and a step of T/200. `tests/test_steady_run.py` runs it on the `rfdc_rect` schematic at tt and 0 dBm behind the match of `benches/match.toml`, which was sized on the extracted cell (`make pytest`):

| Figure | Value |
|---|---|
| Start windows | 1.485 V and 2.758 V, read at 2.122 V and 2.515 V |
| Secant start | 2.4588 V |
| Cycles in all | 280, the final run accepted at 200 |
| `vout` | 2.46837 V |
| PCE | 60.93 % |
| Input impedance | 1578.5 - j2615.1 Ohm |
| Worst drift | 1.83e-3 of `vout` (`gn2` mean) |
| Worst harmonic change | 3.2e-6 a cycle (`rfp` fundamental) |
| Slope noise | 4.3e-2 of the drift bound |

The same run cut after 20 cycles and judged over those 20 is refused, with a drift of 0.35 of `vout` and a change of 1.3e-2 a cycle in the fundamental at `rfp`. The extracted cell behind its own match takes 680 cycles at tt, because its gates start further from their end (rfdc_rect note, rf bench).

## Benchmark

`make steady-benchmark` (`benches/steady_benchmark.py`) runs the rf bench on the extracted cell at tt and 0 dBm into 10 kOhm both ways, three times each, side by side on one thread each, and compares the median CPU time of the ngspice runs. The fixed transient starts from `vout` at 0 V and runs 2000 cycles, and its figures are read at its last cycle. The figures below are from one run of `make steady-benchmark` on the 8-core machine of this project.

| Figure | Accelerated start | Fixed 2000 cycles |
|---|---|---|
| Cycles | 680 | 2000 |
| CPU time (median of three) | 50.3 s | 145.3 s |
| `vout` | 2.55927 V | 2.55124 V |
| PCE | 65.50 % | 65.09 % |
| Input impedance | 965.8 - j2162.6 Ohm | 959.1 - j2150.8 Ohm |

The CPU ratio is 2.89 and the cycle ratio 2.94, so the ratio of at least 5 is not met on this bench. The fixed run is not settled either: the check refuses its last 1000 cycles, and its `vout` lies 8.0 mV (0.31 %) below the accelerated one. The gate common mode through the bench replica relaxes over 320 to 410 cycles, against 100 cycles for Rg with Cy alone, so both ways take longer than on the bench without the replica, where the ratio was 5.98. The miss is listed in `signoff/pending`. At ss_cold the accelerated start takes 680 cycles and 47.2 s of CPU and ends with a drift of 6.2e-4 of `vout`.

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
| A gate kicked 10 mV by the ring-up on a 300-cycle mode, restarted after 200 cycles | restart start 0.32 V against 0.32 V by hand, accepted on the first doubling, while the same run from the operating point is refused at 400 cycles |
| A restart whose tau times slope would reach 6.6 V | held to three excursions of the refused run |
| A restart without a start value for a slow node | error |
| NaN, an empty run, time going backwards or standing still, a window longer than the run or too noisy, a missing node | error |
| A missing note, section or table, a garbled table | error |

The planted fault `first_cycle_read` makes the check accept the first cycle of every run. The tests then print "refused case accepted" and fail.
