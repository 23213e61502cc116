# Search of the rfdc_rect sizes

`micawave size` sizes the rectifier core with Optuna's TPE sampler on the harmonic-balance predictor, and accepts a design only after settled ngspice runs of its schematic netlist. Each trial is one design evaluated by the predictor at tt, ss_cold and ff_hot, the corners of the device tables. The study lives in Optuna's SQLite storage under `build/search/`, so `--resume` continues it, and the sampler is seeded from `--seed` plus the count of trials already in the study, so that a resumed study draws afresh and a rerun with the same seed draws the same trials.

## Variables

| Variable | Range | Drawn as |
|---|---|---|
| NMOS and PMOS width | 1 to 32 table units each (5 um and 10 um in two fingers, L = 0.45 um) | fingers of one unit, log scale |
| Cx | 0.5 to 4 pF each input | four square cap_cmim, log scale |
| Cy, NMOS and PMOS gates | 8 fF to 0.5 pF each | one square cap_cmim, log scale |
| Rg, NMOS and PMOS gates | 20 kOhm to 1.2 MOhm each | rhigh of 0.5 um width, log scale |
| Gate level at tt, each type | 0.3 to 1.0 V | NMOS above `gnd`, PMOS below `vout` |
| Gate-bias current, each output | 20 to 250 nA | log scale |

A capacitor side comes from the densities of cmim_core (1.5 fF/um2 and 0.04 fF/um of perimeter) and a resistor length from the 220.5 kOhm that 68 um of rhigh reads at tt, each rounded to 10 nm. The predictor and ngspice read the values of the drawn sizes from the kit, and a Cy of 55 fF, one of 20 fF and an Rg of 300 kOhm placed this way read within 1 % of their targets (`test_a_placed_cy_and_rg_read_their_values_from_the_kit`).

Until `rfdc_gate` exists, each gate level comes from a diode-connected replica in the device tables. The replica is a share of one table unit, sized so that its current gives the design's level at tt. The same share and current give the level and the small-signal resistance at ss_cold and ff_hot, so the levels track the thresholds over the corners. With the reference off, the bench keeps the replica's n Vt / I at the design current (from `benches/replica.toml`), which is known at all five corners. A diode-connected unit in ngspice reads the table's level within 5 mV and its resistance within 5 % at ss_cold (NMOS) and ff_hot (PMOS) (`test_the_replica_level_against_a_diode_in_ngspice`).

## Objective and constraints

The objective is the PCE at the operating point (0 dBm into 10 kOhm by default) at tt, behind the L-section that the predictor sizes on its own input impedance at tt. The binding rows are constraints:

- `vout` at -10 dBm into 100 kOhm of at least 1.1 V (the 1.0 V of vout_m10dbm with 10 % margin) at tt, ss_cold and ff_hot, behind its own match.
- The unbiased core (both levels at zero) at -10 dBm into 100 kOhm of at least 1.1 V (the start voltage of the reference with 10 % margin) at the same corners, behind the same match.
- PSRR at 10 kHz of both gate types of at least 40 dB at ss_cold, from the small-signal psrr bench in ngspice at `vout` of 1.2, 2.0 and 3.3 V, the worst taken.
- The reference draw at ff_hot, twice the tt draw of the core (two branches of 50 nA) and both outputs, of at most 1 uA.

Each constraint is held as the share by which its figure misses the limit. Among the trials that meet every binding row, those whose terminal voltages stay within 3.3 V at all three corners rank by PCE, and when none does the least excess wins. A trial that misses a binding row ranks by the sum of its shares, so a search without a feasible trial ends with the least violation printed and exit status 1. The terminal voltages at +3 dBm into 10 kOhm and 100 kOhm are predicted at tt and printed for every trial, and constrain nothing. The sampler sees every constraint, `vterm_0dbm` among them, through Optuna's trial constraints.

A trial is eleven predictions and one psrr sweep of three AC runs, run on one process a core. A trial whose prediction does not converge is left out of the ranking with its reason.

## Confirmation

The five best trials are run in ngspice on their schematic netlists at tt, ss_cold and ff_hot at both binding points, and unbiased at -10 dBm into 100 kOhm at all five corners, each settled by the steady-state check from the predicted `vout`. Every run stays behind the match that the predictor sized. The slow-node table of each design is the first cut's, scaled by (Rg + 2 R_replica) times Cy and the gate capacitance. The accepted design is the best of these five by the same ranking on the ngspice figures. A run that does not settle counts as a missed row.

The final runs of a confirmation are 400 cycles long, twice the bench's. On the searched designs the PMOS gates hold a mode of several hundred cycles (644 cycles fitted in trial 58 of `make run`, against 366 in its scaled table), and each restart disturbs it again when `vout` is released. With 200-cycle runs, trial 58 was refused on the drift of `gp2` at 2.4e-3 against 2e-3 after eight restarts (`benches/study/confirm_run.py build/search/run.db 58 objective tt --restarts 8 --final-cycles 200`), and with 400-cycle runs it was accepted in its first final run (`make run`).

## The accepted design

The confirmations below ran with each device as one instance of all its fingers, the schematic's form of the first release. The search now writes every trial in the two-finger form of the rfdc_rect note (Schematic form), in which the predictor reads it and ngspice confirms it, so the confirmed figures of `benches/search.toml` are those of the old form until `make search` runs again. The same design reads 73.90 % at 0 dBm on its extracted cell at tt.

`make search` (300 trials, seed 1, 10 minutes on eight cores, output in `build/search/search.txt`) accepted trial 283 and wrote `benches/search.toml`. 279 trials gave figures, and in the 21 others the predictor did not converge at -10 dBm and ss_cold. 239 trials met every binding row in the prediction, 219 of them within 3.3 V. The five best lie within 0.2 points of one another and hold nearly the same sizes.

| Size | First cut | Search |
|---|---|---|
| NMOS | 2 units (10 um) | 1 unit (5 um) |
| PMOS | 2 units (20 um) | 25 units (250 um) |
| Cx, each input | 2.00 pF | 0.603 pF |
| Cy, NMOS gates | 500 fF | 9.5 fF |
| Cy, PMOS gates | 500 fF | 71.1 fF |
| Rg, NMOS gates | 220.5 kOhm | 84.6 kOhm |
| Rg, PMOS gates | 220.5 kOhm | 162.5 kOhm |
| NMOS level at tt, ss_cold, ff_hot | 0.4 V (bench) | 0.873, 0.927, 0.807 V |
| PMOS level at tt, ss_cold, ff_hot | 0.4 V (bench) | 0.310, 0.507, 0.118 V |
| ibn, ibp | 150 nA (bench replica) | 61.4 nA, 60.8 nA |
| Replica, share of a table unit | | 0.00098 (NMOS), 68.6 (PMOS) |
| Reference draw at ff_hot | | 0.444 uA |

The search moved the coupling to the NMOS gates almost entirely into a DC level near threshold, and made the PMOS wide with a gate that Cy moves by about an eighth of the input swing against its own 0.5 pF of gate capacitance. The small Cy keeps the swing between gate and drain of the off devices within the rating.

Settled figures on the schematic against the prediction (`make search`):

| Figure | tt predicted | tt ngspice | ss_cold predicted | ss_cold ngspice | ff_hot predicted | ff_hot ngspice |
|---|---|---|---|---|---|---|
| PCE, 0 dBm into 10 kOhm | 76.66 % | 64.33 % | 76.43 % | 63.01 % | 73.32 % | 61.82 % |
| Terminal voltage, 0 dBm into 10 kOhm | 3.250 V | 3.074 V | 3.173 V | 2.994 V | 3.291 V | 3.112 V |
| `vout`, -10 dBm into 100 kOhm | 1.935 V | 1.793 V | 1.821 V | 1.763 V | 1.592 V | 1.479 V |
| Unbiased `vout`, -10 dBm into 100 kOhm | 2.172 V | 1.988 V | 2.541 V | 2.201 V | 1.667 V | 1.582 V |

The unbiased core reads 2.008 V at sf_hot and 1.976 V at fs_cold, so it reaches at least 1.58 V at all five corners against 1.1 V. PSRR at 10 kHz at ss_cold is 40.60 dB on the PMOS gates (the NMOS gates read 148.8 dB), 0.6 dB over the limit. The predicted terminal voltage at +3 dBm into 10 kOhm is 4.635 V at tt, and +3 dBm into 100 kOhm gives no prediction, because `vout` leaves the tables.

The aim of the search is met on the schematic: every terminal stays within 2.99 to 3.11 V at the three corners at 61.8 to 64.3 % PCE, and psrr_10k is 40.6 dB at ss_cold. The sizes are not applied to the schematic or the layout yet. That comes with the match and the signoff figures of the resized cell.

## What the search does not hold yet

- The predictor of this search was 11.5 to 13.4 points optimistic in PCE on the accepted design, against 1 to 1.3 points on the first cut. Resizing the match on the ngspice input impedance (528.6 - j2081.9 Ohm against 491.9 - j2110.7 Ohm predicted) moved the tt PCE only from 64.33 % to 64.36 % (`benches/study/confirm_run.py build/search/rfdc_rect.db 283 objective tt --rematch 1`), so the gap was a loss of the cell that the tables missed, not a detuned match. The loss is the kit's gate and bulk network of each instance, which the predictor now holds (review P2). In the two-finger form the same design is predicted within 0.53 points of PCE and 0.51 % of `vout` at every corner and both binding points, and settles at 75.67 % at tt (note "Harmonic-balance predictor", The accepted design). The search favoured a 250 um PMOS and ranked its trials on a prediction that missed that loss, so the best confirmed PCE may lie in designs it ranked lower, until it runs again on the new predictor.
- Every biased confirmation run of the accepted design took 880 to 970 cycles and the unbiased ones 480 to 940, so it does not settle within the 480 cycles that the rows of our own allow the rf runs under signoff.
- The NMOS replica is a thousandth of a table unit, a long device whose threshold the 0.45 um tables do not hold. Its level over the corners is checked again when `rfdc_gate` is drawn.
- PSRR is held at ss_cold, where the plan puts its bound, and not run at the other corners.

## The short search of make run

`make run` runs `micawave size` with 60 trials into `build/search/run.db` and writes `build/search/run.toml`. On a fresh clone with an empty HOME it took 4 min 49 s on eight cores, with the virtual environment, the netlist and the six device tables (output in `build/search/run.txt`), when every device was one instance. With the devices typed out as two-finger instances it took 30 min 57 s on eight cores, with a clean-clone `.ci/run` beside it for its first 4 minutes, and the predictions and the five trials it confirms are the same. The longest confirmation runs are four of trial 55, which did not settle after three restarts (1680 to 1740 cycles each) and leave that trial refused, and the -10 dBm runs of trial 58 at tt and ss_cold (1340 cycles each). It accepted trial 58, which holds 1 NMOS unit, 10 PMOS units, 0.598 pF of Cx, 13.2 fF and 46.1 fF of Cy, 49.8 kOhm and 31.8 kOhm of Rg, and levels of 0.842 V and 0.528 V at tt from 71.7 nA and 53.1 nA.

| Figure | tt predicted | tt ngspice | ss_cold predicted | ss_cold ngspice | ff_hot predicted | ff_hot ngspice |
|---|---|---|---|---|---|---|
| PCE, 0 dBm into 10 kOhm | 66.85 % | 63.82 % | 65.40 % | 61.91 % | 66.11 % | 63.32 % |
| Terminal voltage, 0 dBm into 10 kOhm | 3.121 V | 3.090 V | 3.041 V | 2.998 V | 3.165 V | 3.143 V |
| `vout`, -10 dBm into 100 kOhm | 1.998 V | 1.793 V | 1.814 V | 1.624 V | 1.974 V | 1.823 V |
| Unbiased `vout`, -10 dBm into 100 kOhm | 2.336 V | 2.239 V | 2.448 V | 2.314 V | 2.167 V | 2.101 V |

In the two-finger form the same trial confirms as follows, the ngspice figures of the first release in brackets.

| Figure | tt ngspice | ss_cold ngspice | ff_hot ngspice |
|---|---|---|---|
| PCE, 0 dBm into 10 kOhm | 65.71 % (63.82 %) | 64.17 % (61.91 %) | 65.50 % (63.32 %) |
| Terminal voltage, 0 dBm into 10 kOhm | 3.102 V (3.090 V) | 3.020 V (2.998 V) | 3.156 V (3.143 V) |
| `vout`, -10 dBm into 100 kOhm | 1.890 V (1.793 V) | 1.683 V (1.624 V) | 1.925 V (1.823 V) |
| Unbiased `vout`, -10 dBm into 100 kOhm | 2.324 V (2.239 V) | 2.431 V (2.314 V) | 2.162 V (2.101 V) |

Its PSRR at 10 kHz at ss_cold is 45.15 dB. After 60 trials the confirmed PCE lies within 0.5 points of the 300-trial search at tt, with a predictor error of 3.0 to 3.5 points instead of 12, so the longer search gained in the prediction what it lost to the missing loss. Of its five confirmed trials, one did not settle at ss_cold within three restarts of 400-cycle final runs and was refused.

## Running it

 `make search` runs 300 trials and keeps the accepted design in `benches/search.toml`. `micawave apply --sizes FILE` writes a sizes file into `xschem/rfdc_rect.sch`, the widths, fingers, capacitor sides and counts and resistor lengths of its instances and nothing else.
