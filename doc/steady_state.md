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
| `outward1` ... | 25 each, while both currents have one sign | held one spacing beyond the outermost window, on the side the currents point to | their level | as the start windows |
| `check` | 30 | held at the secant of the two windows that bracket the answer | their level less the kick interpolated to the secant | the current left, the kick again, the residual noise |
| `falsi1` ... | 30 each, while the step is not yet small | held at the regula falsi step | their level less the kick of the newest window | as the check window |
| `final0` | 200 | held at the last step for 20 cycles, then free | their level less the kick of the newest window | judged over its last 100 cycles |

1. The source current of a held window is the output current of the cell less the load current at that `vout`. Behind the high-Q match at -10 dBm the current still carries the ring-up of the match in the later half of a window, on a mode of 4 to 6 cycles, and its mean there lies up to 0.8 uA off the end it settles to, several millivolts of `vout`. The current is therefore the end of an exponential fitted to its cycle means over the later half, taken when the fitted mode is shorter than half of those cycles, and their mean otherwise.
2. When both start windows give currents of one sign, further windows step outward by the spacing of the start windows until the sign changes, at most four, and never under half the lowest window. A step may go under the floor, because the answer lies there. A guess whose upper window lies under the floor puts the pair at the floor and as far above it as the guess's lower window lies below. A secant through the newest window and the nearest window of the other sign gives the check window.
3. The kick of a slow node is its deviation from its level, fitted over the later half of the window as K exp(-t / tau) on its own mode (NMOS or PMOS gates with the bench replica, from the slow-node table) and taken back to t = 0, less the deviation it started with. At tt and 0 dBm on the extracted cell it is -5 to -7 mV on the NMOS gates and +10 to +12 mV on the PMOS gates.
4. The check window starts every slow node at its level less the kick, so its current is that of the settled gates. The output current bends between windows that lie 10 to 30 % apart, so no slope read at one window carries to the answer. A regula falsi step between the newest held window and the nearest window whose current has the other sign gives the next `vout`, and held windows repeat it until the step is under the start error that the first final window accepts. Where the same window of the other sign is kept twice, its current is halved (the Illinois rule), so a bending current cannot hold the steps on one side. At most four such windows are run.
5. The accepted start error is the `vout` error at the end of the hold that, relaxing on `vout`'s own mode, leaves a fitted slope over the first final window of the drift bound over the longest mode. The own mode is the storage capacitor over the load in parallel with the output conductance, from the chord of the last two windows: 17 to 30 cycles at 0 and +3 dBm, 30 to 70 cycles at -10 dBm into 100 kOhm. The gates that follow `vout` drag it on their slower modes, so the own mode alone overstates what a run accepts, by about a factor of 5 on the `rfdc_rect` schematic with 55 fF of Cy at -10 dBm (review D2). A run that starts too far off is refused once and restarts as in step 8.
6. The final run holds `vout` at its start through a switch for the 20 cycles in which the match rings up and then releases it. A free start lets `vout` dip by 120 mV at 0 dBm while the match rings up, and the PMOS gates then take a kick of +4.5 mV instead of the +11.4 mV read in the held windows. `xp` and `xn` start at their running mean, read in the held windows.
7. The first final window is 100 cycles, or longer when the residual noise of the check window needs it to resolve the bound at the longest mode with half the allowed slope noise. The noise comes from the third differences of the cycle means, which take out what is left of the ring-up.
8. A restart starts the way the first final run starts, with `vout` held through the ring-up and each gate at its level less the kick of the newest held window. `vout` starts at the last cycle mean of the refused run. Where the drift of `vout` refused the run, that value moves toward the end of an exponential fitted to the refused window. With a fitted mode within 20 % of `vout`'s own mode, the move is held to twice the error left on that mode (its time constant times the slope over the last half of the window). A fitted mode more than 20 % longer is that of gates which follow `vout` and drag it, and the move is then held to twice the error left on the fitted mode. A shorter one is not taken. A run refused by a gate or a harmonic restarts `vout` at its last cycle mean. A run refused for drift restarts with the same number of cycles. An undecided run is lengthened instead, by at least half, so that the slope noise falls to half its limit, because a better start does not lower the noise on a window of fixed length. After three restarts the start fails with its cycle count and the reason, and every final run writes whether drift, a harmonic or noise refused it.
9. At large swing a gate carries a DC current, and its mean settles off the level behind its Rg. On the schematic with 30 fF of Cy and twice the widths at -10 dBm into 100 kOhm and tt, a free run of 1500 cycles leaves `gn1` 0.49 mV over its level and `gp1` 1.68 mV under it, and because the output current moves about 15 times more with the PMOS gate than with `vout` along its levels, the held windows place `vout` 26 mV (1 %) under the free end of 2.5097 V. A restart therefore starts each gate at its level plus the offset that the refused run showed (the end of an exponential fitted to its deviation from its level over the window, or its last deviation where the fitted mode exceeds twice the window), less the kick.
10. `vout` steps as the hold opens, because the ripple forms on the storage capacitor only then (-3.3 mV in the first free cycle in the case above). A restart holds `vout` that step away from where it is meant to run.

Every held window counts in the budget, which is 280 cycles for a run that the first final window settles with no window beyond the check, and 480 with one restart. The acceptance bound of the check still uses the longest mode, never the own modes. Every rf run prints its `cycles`, and the rows `rect_cycles_0dbm`, `rect_cycles_m10dbm` and `rect_cycles_3dbm` of our own hold them to 480 at every point and corner that signoff runs. Every probe and `.ic` target is checked against the netlist before ngspice starts, because ngspice only warns about an `.ic` on a missing node and runs on.

Under signoff the guess is the settled `vout` at tt that `micawave match` wrote beside each match in `benches/match.toml`, with a stated error of 15 %. A point missing from the table, a point without `vout_v` and a garbled value are errors. `make signoff-report` (`tests/signoff_report/test_stored_guess.py`) reads the signoff run's `report.json` and `spec/values.csv` and fails when the stored `vout` differs by more than 5 % from the `vout_v` reported at tt on the extracted cell, so a layout change cannot leave a stale guess. The rows `rect_vout_0dbm` and `rect_vout_3dbm` report `vout` at the points that no other `vout_v` row holds. The unbiased run (`--bias off`) and the studies without a stored point still start from the `vout` that the load would see at the 45 % PCE of the pce_0dbm row, sqrt(0.45 P R), with a stated error of 30 %. While designing and in the search the guess is a prediction with a stated error of 10 %.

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
| Start windows | held at 1.485 V and 2.758 V, 240.1 uA and -76.7 uA |
| Check window | held at the secant of 2.4497 V, 3.28 uA |
| Final start | 2.4623 V by one regula falsi step of 12.6 mV, under the 197 mV accepted, own mode of `vout` 17.3 cycles |
| Cycles in all | 280, the first final run accepted |
| `vout` | 2.46648 V |
| PCE | 60.84 % |
| Input impedance | 1577.3 - j2612.7 Ohm |
| Worst drift | 8.5e-4 of `vout` (`gp2` mean) |
| Worst harmonic change | 1.3e-6 a cycle (`gp2` fundamental) |
| Slope noise | 1.1e-2 of the drift bound |

The same run cut after 20 cycles and judged over those 20 is refused, with a drift of 0.10 of `vout` and a change of 1.2e-2 a cycle in the fundamental at `rfp`. On the extracted cell every rf run of the signoff run is accepted within 480 cycles (note "CI time table").

## Designs away from the first cut

The search sends the start cells with a small Cy and a high gate bias, whose output current bends far more than that of the first cut, and a detuned match moves `vout` far from any stored guess. Three kinds of run show how the start copes. Each was run once for this note on the eight-core machine, and the histories are those the runs printed.

### The measured cases

The `rfdc_rect` schematic with every Cy drawn as one 6 x 6 um cap_cmim (55 fF) and the bench bias at 0.8 V for both gate types, at -10 dBm into 100 kOhm behind an L-section of 75.31 nH and 170.1 fF (`make settle-cases`, `benches/study/settle_cases.py`, with the slow-node table scaled to this Cy as the grid scales it). The settled `vout` is 1.3189 V at tt. Before this change none of the three settled after three restarts and 880 cycles.

| Corner | Guess | Windows held | Final start | Outcome |
|---|---|---|---|---|
| tt | prediction 1.332 V, 10 % | 1.1988, 1.4652, check 1.3797, then 1.3321, 1.3122, 1.3175 V | 1.31922 V | accepted on the first final run, 370 cycles, `vout` 1.31914 V |
| tt | row fallback 2.12 V, 30 % | 1.4849, 2.7577, outward 0.7425, check 1.3753, then 1.3185, 1.3148 V | 1.31718 V | accepted on the first final run, 365 cycles, `vout` 1.31843 V |
| ss_cold | row fallback 2.12 V, 30 % | 1.4849, 2.7577, check 1.5412, then 1.5177 V | 1.50458 V | refused once for the drift of the `gp1` mean (3.6e-3), restarted toward the fitted end with the gate offsets and held over it for the step at the release, accepted, 510 cycles, `vout` 1.49968 V |

The ss_cold run is over the budget of 480 and is listed in `signoff/pending`. Its own mode from the held windows is 12 cycles, while the refused run relaxed on 70 (review D2). Ending the regula falsi at a quarter of the accepted start error was tried and gave 400, 395 and 570 cycles, so the step ends at the accepted start error as the plan has it.

### The first cut behind a detuned match

`signoff sim signoff/rfdc.toml rf_rect --schematic` runs the schematic behind the match sized on the extracted cell, from the `vout` stored beside that match (15 %).

| Point | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 dBm, 10 kOhm | 280 cycles | 280 | 280 |
| -10 dBm, 100 kOhm | 560 cycles, 0.974 V | 560 cycles, 0.865 V | 335 cycles, 1.090 V |
| +3 dBm, 10 kOhm | 280 cycles | 280 | 280 |
| +3 dBm, 100 kOhm | not settled, 905 cycles | not settled, 905 | 905 cycles, three restarts, 4.655 V |

At -10 dBm the answer lies 45 % under the stored 1.876 V, and the windows step outward under the floor to bracket it. At +3 dBm into 100 kOhm the held `vout` carries no ripple, and the zero of the held current lies 40 mV under the end of a free run (4.575 V against 4.616 V at tt, measured with held runs of 150 cycles and a free run of 800). Every final run then starts 0.8 % off. The restarts move toward the fitted end, keep the gate offsets and hold `vout` 10 to 20 mV over it for the step at the release, and still leave drifts of 5.8e-3 and 6.1e-3 of `vout` at tt and ss_cold after three of them. A hold through 1 kOhm put the zero within 8 mV, but the final run then dipped through the hold while the match rang up, and the -10 dBm runs no longer settled, so the source still holds `vout` directly (review D4). These runs are listed in `signoff/pending`. On the extracted cell behind its own match every rf run of signoff settles within 480 cycles.

### The grid

`make settle-grid` (`benches/settle_grid.py`) runs 30 designs on the schematic: Cy of 15, 30, 55, 150 and 500 fF as one square unit per gate, bench bias of 0, 0.4 and 0.8 V, and the first-cut widths and twice them. Each design and point gets its match from `micawave predict` at tt and runs at tt, ss_cold and ff_hot from the prediction at its corner (10 %), and at ss_cold and ff_hot also from the settled tt `vout` (15 %). The first-cut slow-node table is scaled to each design by its Cy and gate capacitance (review D5). Each run's line is kept in `tests/cases/settle_grid.toml`, which the command writes.

| Point | Runs | Settled | Within 480 cycles | Median cycles of the settled runs |
|---|---|---|---|---|
| 0 dBm, 10 kOhm | 150 | 150 | 148 | 280 |
| -10 dBm, 100 kOhm | 150 | 133 | 66 | 510 |
| Both | 300 | 283 | 214 | 280 |

The grid ran again when the predictor gained the kit's network on every device (note "Harmonic-balance predictor"), so each design and point now runs behind the match sized on that prediction and starts from its `vout`. With a run that does not settle counted over the budget, the median of the grid is 292.5 cycles. Every late run but two is at -10 dBm into 100 kOhm, 31 of them unbiased, 24 at 0.4 V and 12 at 0.8 V. Most of them are accepted on their first restart after four to nine held windows, so they spend 505 to 1000 cycles, 570 at the median. There the gates settle off their levels and the held windows place `vout` off the free end (review D6), so the regula falsi refines a biased zero and the first final run is refused all the same. Of the 17 runs that did not settle, all at -10 dBm, 9 were refused three times more, 7 had no bracket after four steps outward (five of them on designs of twice the widths at 0.8 V whose predicted `vout` lies under 0.1 V at ff_hot, two from the stored `vout` at ss_cold), and 1 had no prediction. `test_every_grid_run_settles_within_the_budget` is a strict expected failure and listed in `signoff/pending`, and `test_median_of_the_grid_within_300_cycles` passes.

The prediction beside each settled run lies within the stated error everywhere (`test_grid_predictions_within_the_stated_error`). At 0 dBm it lies within 0.14 points of PCE, 0.26 % of `vout` and 0.28 % of terminal voltage, at -10 dBm with the bias on within 0.22 points, 1.8 % and 0.29 %, and on the unbiased designs at -10 dBm within 0.31 points, 0.30 % and 0.35 %. On the tables without the kit's network the unbiased designs read up to 40.7 points of PCE and 67.9 % of `vout` over the settled run.

## The held start

`micawave.held` is the start of the plan, built so far on the rf bench of the core and run by `make held-start` (`benches/study/held_start.py`). No bench, signoff run or search takes it yet, and every figure above comes from the start of the previous sections.

It holds `vout` and the four gates in one continuous run of libngspice (`micawave.shared`). Each hold is a linear transconductance from its node to ground, driven by the node voltage sensed through two buffered RC stages and by a level source, and it pulls the node over 16 cycles against the node's capacitance (Cstore for `vout`, Cy and the gate capacitance of the tables for a gate). The match rings up for 40 cycles with every node held. Each held window of 20 cycles ends on a stop, its second half is read as cycle means, and the levels are changed with `alter` before the run resumes.

- `vout` moves by a secant on the net current that the circuit gives it (its capacitance times the slope of its cycle means, less the current its hold drives into it), from a slope of -3/R_L, with the chord kept within a factor 3 of that first slope and each step within 20 % of `vout`.
- Every gate moves to where its hold would supply nothing. Its hold current, less what still charges the node, is handed to the bias network (the bias resistances, Rg as the kit reads it, and `vbp` hanging from `vout`), and one linear DC solve gives every gate at once. A gate moves with `vout` where its bias does, and by at most 20 mV beside that in one window. Where two steps of a gate stand in a ratio between -10 and 0.9, the rest of their geometric series is taken at once.
- When `vout` moves by less than a quarter of the drift bound and every gate by less than a tenth of it, every hold is released at once. The check then judges the first 60 whole cycles after the release, and every 50 cycles after that a window of up to 100, until it accepts, up to 1440 cycles in all.

On the first-cut schematic behind the match of each point of the predictor study, from a `vout` 5 % over the settled one (`build/study/held_start.txt`):

| Point | Corner | Held start: released at | accepted at | `vout` against the old start | PCE against the old start | Old start |
|---|---|---|---|---|---|---|
| 0 dBm, 10 kOhm | tt | 200 | 261 cycles | -0.0001 % | -0.0002 points | 280 cycles |
| 0 dBm, 10 kOhm | ss_cold | 220 | 281 cycles | +0.014 % | +0.020 points | 280 cycles |
| 0 dBm, 10 kOhm | ff_hot | 180 | 241 cycles | +0.003 % | +0.004 points | 280 cycles |
| -10 dBm, 100 kOhm | tt | 460 | **571 cycles** | +0.021 % | +0.016 points | 370 cycles |
| -10 dBm, 100 kOhm | ss_cold | 260 | 371 cycles | +0.049 % | +0.040 points | 570 cycles |
| -10 dBm, 100 kOhm | ff_hot | 340 | 401 cycles | -0.005 % | -0.003 points | 370 cycles |

Five of the six points settle within 480 cycles. At -10 dBm into 100 kOhm and tt the secant on `vout` wanders for 300 cycles, because each move of the PMOS gates changes the output current by as much as the last step of `vout`, and the run needs 571.

On the accepted design of `benches/search.toml` in the two-finger form (`make held-start` with `--accepted`, behind the matches of `tests/cases/accepted_vs_bench.toml`, output in `build/study/held_start_accepted.txt`) the start settles one run of eleven. 0 dBm into 10 kOhm at tt is accepted after 841 cycles, released at 780, within 0.005 % of the settled `vout`. Five runs end with ngspice refusing the step after a resume (7e-24 s, at the sense node of an NMOS gate or at the match node `mp`), at tt and ss_cold as well, although every stop lies a quarter cycle past its cycle, and the other five still move their holds after 1440 cycles. At -10 dBm into 100 kOhm and tt the net current of `vout` stayed negative at every level, and the secant drove `vout` from 1.93 V down to 0.32 V before the refused step, so the update of `vout` is not bounded against a design whose PMOS bias hangs from megaohms either. The quarter-cycle stop is therefore no cure, and the held start stays a study until both are understood.

What the start has shown so far:

- Sensed through stages of one cycle each, the gate holds let 2.5 % of the gate swing through as an RF current, and the held state of -10 dBm into 100 kOhm sat 1 % of `vout` (20 mV) over the free end. Every hold current read zero there, and after the release `vout` and the PMOS gates drifted for 1000 cycles on the gate mode. With the same levels held, stages of three cycles changed the current that the `vout` hold supplies by 1.04 uA, which is 16 mV at the output conductance of 64 uS that two held states gave. The stages are now three cycles each.
- The gate levels cannot come from the gate's own current alone. Read before the node has settled, the hold current still charges it, and the solve multiplies that error by the bias resistance over Rg: without the charging term each window moved the PMOS gates by six to seven times the last step with its sign turned, and the run failed on a time step within 160 cycles. With it, the steps alternated at a ratio of about -0.96, which the series of the steps removes.
- A secant chord kept only within a factor 3 of the last chord grew with every window where `vout` barely moved, until `vout` moved by nanovolts while its net current of 0.1 to 0.3 uA called for steps of 3 to 10 mV. The chord is now held within a factor 3 of the first slope.
- libngspice loses the kit's OSDI models when it is initialised a second time in a process, so a process initialises it once. A run resumed from a stop at a whole or a half cycle at ff_hot failed at its first step (a step of 7e-24 s, at the sense node of an NMOS gate), while stops a quarter cycle past the cycle did not, so every stop lies a quarter cycle late.

Not built yet: the holds on the filter nodes of a bench with a filter node behind each bias resistance, the slow-node table from each design's own netlist, the start in the rf bench under signoff, in the search's confirmation, in `make settle-grid`, `make settle-cases` and `make steady-benchmark`, the fault `first_cycle_read` against the new start, and the check that a filtered hold leaves the gate's fundamental within 0.1 % of a free run.

## Benchmark

`make steady-benchmark` (`benches/steady_benchmark.py`) runs the rf bench on the extracted cell at tt in three ways at both binding points, each run on one thread side by side with the others, three times each, and compares the median CPU time of the ngspice runs. The accelerated start takes the row fallback as its guess here, not the stored `vout`.

- The accelerated start, as above.
- A plain transient from the operating point with `vout` at 0.05 V, judged by the same check over every 100-cycle window and stopped at the first window it accepts. One search run of 8000 cycles finds that window, and the three timed runs end on it.
- A fixed transient of 2000 cycles from `vout` at 0 V.

Figures that agree within the acceptance bound cannot show where the start lands, because every accepted run does. The reference is therefore a plain run from the same start carried on (up to 16000 cycles) until the first window that the check accepts at a tenth of the drift bound, whose length is chosen from the slope noise so that the noise limit, a tenth as well, can be met. The accelerated start must lie within 0.2 % of the reference in PCE, `vout` and both parts of the input impedance, and the plain and fixed ways are reported beside it. Each way's figures come from its last 100 cycles. The figures below are from one run of `make steady-benchmark` on the code of this change, on the eight-core machine of this project at T/200, which took 16 minutes.

| Figure | 0 dBm, 10 kOhm: reference | accelerated | plain | fixed | -10 dBm, 100 kOhm: reference | accelerated | plain | fixed |
|---|---|---|---|---|---|---|---|---|
| Cycles | 3900 | 280 | 2900 | 2000 | 5700 | 370 | 4100 | 2000 |
| CPU time (median of three) | | 17.8 s | 169.3 s | 121.6 s | | 23.6 s | 240.4 s | 119.3 s |
| CPU ratio against the accelerated start | | | 9.52 | 6.84 | | | 10.20 | 5.06 |
| PCE | 65.4702 % | 65.4667 % | 65.4205 % | 65.0439 % | 35.1938 % | 35.2015 % | 35.1092 % | 33.1589 % |
| Error in PCE against the reference | | -0.005 % | -0.076 % | -0.651 % | | +0.022 % | -0.241 % | -5.782 % |
| `vout` | 2.55871 V | 2.55865 V | 2.55774 V | 2.55037 V | 1.87600 V | 1.87621 V | 1.87374 V | 1.82096 V |
| Input impedance (Ohm) | 965.26 - j2161.74 | 965.22 - j2161.66 | 964.44 - j2160.28 | 958.43 - j2149.47 | 331.15 - j2866.73 | 331.15 - j2867.10 | 331.49 - j2865.31 | 338.95 - j2832.24 |

The accelerated start lies within 0.022 % of the reference in every compared figure at both points, a tenth of the bound. The plain run stopped at its first accepted window lies 0.24 % low in PCE at -10 dBm, because PCE goes with the square of `vout`, whose error there is 0.12 %. The ratio against the plain transient is 9.5 at 0 dBm and 10.2 at -10 dBm, over the 5 required at both points. The fixed read does not agree, because 2000 cycles do not settle the cell. It lies 0.65 % low in PCE at 0 dBm and 5.8 % low at -10 dBm, where C R_L is 450 cycles. That miss is listed in `signoff/pending` as `miss:steady_benchmark_fixed_read`.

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
| `vout` on a 280-cycle own mode beside a 450-cycle storage mode, its free end 0.5 % above the held one (B2) | refused once, restarted toward the fitted end within 0.3 mV and accepted at 480 cycles |
| 1 mV of noise on the cycle means of `vout` (B3) | the 100-cycle window undecided, lengthened to 270 cycles and accepted; the same run repeated at 100 cycles still undecided |
| A guess of 1.2 V with 30 % error and a floor of 1.1 V (B4) | lower window raised to 1.1 V; 1.1001 V kept; a guess whose windows both lie under the floor starts at the floor and steps down to an answer of 0.6 V |
| Held window of a linear cell | current 18 uA and the kick of -10 mV against a hand calculation |
| Restart after a gate kick of 30 mV, 60 mV without the hold (G1) | held and started at the level less the kick, accepted at 480 cycles; the same restart free, or with the gates at their bare level, refused for gate drift |
| Current bending by 1.5 per volt about 1.32 V, windows 30 % apart (G2) | regula falsi start within 0.01 mV against 2.1 mV accepted; a secant through the window on the same side lands 42 mV off |
| Answer 45 % under a guess of 2.4 V (G3) | two windows outward, at 1.68 and 1.20 V, then settled at 330 cycles; an answer under the floor reached the same way; windows of one sign after four steps an error |
| A run with two refused final runs (G4) | prints `cycles = 680`, over the 480 of every `rect_cycles` row |
| A fitted end further than twice the error left (G5) | the move held to twice the error left |
| A start window whose kick flips the sign of its current (D3) | held again with the kick cancelled, stepped outward and settled at the end |
| A held current settling under a 5-cycle ring-up (D1) | read within 1 % of its end, where the tail mean is 70 % over it |
| Gates settling 10 mV off their level on their own mode (D6) | the restart keeps the offset and is accepted at 480 cycles; the same restart at the level less the kick is refused |
| `vout` stepping 3 mV down as the hold opens (D7) | the restart is held 2.97 mV over the fitted end and accepted at 480 cycles |
| Fitted mode 1.19, 1.21 and 3 times the own mode, and 0.81 and 0.79 times it | moved on the own mode, on the fitted mode, on the fitted mode, on the own mode, and not moved |
| Accepted start error for own modes of 150 to 280 cycles | within 0.1 % of the least-squares slope of an exponential by hand |
| Noise window at its limit and just past it | 150 and 151 cycles |
| Plain run 10 % below its end on a 200-cycle mode | first accepted 100-cycle window ends at cycle 900, as a hand calculation gives |
| A run that never settles, or whose every window is undecided | no window accepted |
| A run that fails every final run | error after three restarts with its cycles and one history line a run |
| A restart of a window longer than the run, a held window without the hold current, a current that rises with `vout`, a plain run shorter than a window, windows that already bracket asked to step outward | error |
| NaN, an empty run, time going backwards or standing still, a window longer than the run or too noisy, a missing node | error |
| A missing note, section or table, a garbled table | error |

The planted fault `first_cycle_read` makes the check accept the first cycle of every run. The tests then print "refused case accepted" and fail.
