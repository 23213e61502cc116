# Harmonic-balance predictor

`micawave.predict` solves the periodic steady state of the rf bench around `rfdc_rect` in the frequency domain, so that the search can evaluate a design without a transient. The unknowns are harmonics 0 to K of every node of the cell. Device currents and charges come from the device tables on a time grid of 4K samples a period, and the linear network enters as one admittance matrix per harmonic. The solve is Newton's method with the Jacobian from the table derivatives.

## Network

The passive instances of the cell (Cx, Cy and Rg, with the parasitic capacitance of rhigh to its bulk) are read from the kit models in one ngspice run per netlist and corner. Each terminal of each instance is driven in turn, at DC by `op` and at harmonics 1 to K by `ac`, so the admittances are those of the kit at the corner and no model equation is retyped. The bench elements are the ones of `benches/rf_rect.sp`: each side of the balun is V/2 behind 25 Ohm and the series inductor, Csh lies across the inputs, `vbn` sits behind the NMOS replica resistance to `gnd` and `vbp` behind the PMOS one to `vout`, and the storage capacitor and the load sit on `vout`.

The nodes that no device touches (`rfp`, `rfn`, `vbn`, `vbp`) are eliminated at each harmonic before Newton runs and are recovered from the solution, so Newton works on the seven device nodes. The reading of the 0.5 pF Cy unit matches the kit's area and perimeter capacitance by hand within 0.2 % (`test_the_cy_unit_is_the_kit_capacitance_by_hand`).

## Device charges

The tables hold the drain current and the capacitances Cgg, Cgd, Cdg and Cdd of one unit. The gate and drain charges are integrated from the capacitances with their own voltage last, so that Cgg and Cdd hold within 1 % where the cubic fit of the charge allows and the current of a periodic charge has no mean. The capacitance tables are not exactly derivatives of one charge, so the transcapacitance Cdg of the integrated drain charge lies up to 1.3 fF from its table, p95 0.57 fF of a unit, in the part of the plane the rectifier uses (review P1). The instances of one device share drain, gate and source and are read as one device of their summed width. Each instance must be in the schematic's form at the table's finger width (two fingers of 2.5 um NMOS or 5 um PMOS, no `m=`), with its bulk on its source. The kit puts a gate, bulk and well resistance on every instance, which the tables do not hold, so another form or finger width is refused with its name, width and finger count until the predictor models that network.

## Solver

The start is the first-cut `vout` for the cell's sizes, with each gate at its level and the drains at half of `vout`. Each Newton step is limited to 0.5 V at any sample and halved until the largest imbalance falls. A solve converges when every node balances within 1e-10 A at every harmonic and the last step moves no sample by more than 0.1 uV. Where the direct solve fails, the power is stepped up from 20 dB below the point by continuation. A solve that does not converge within 60 iterations raises an error with its residual and returns no figure, and so does a solution that leaves the tables. Every point of the comparison converged directly, in 7 to 15 iterations.

`predict_matched` sizes the L-section on the predicted input impedance at tt until it moves by less than 0.5 %, and keeps it at the other corners as the bench match is kept. `micawave predict` prints the figures of one point, behind that own match or behind `--lseries` and `--cshunt`.

## Harmonics and grid

K was chosen by solving with K = 8, 12, 16, 24, 32, 48 and 64 at 4K samples, and K = 24 at 8K, at six points behind the matches of the comparison. From K = 12 on, PCE lies within 0.005 points, `vout` within 0.005 % and the input impedance within 0.02 % of K = 64 at every point, and doubling the samples moves nothing past those. We take K = 16 at 64 samples.

| Point | K = 8 PCE | K = 16 PCE | K = 64 PCE | K = 16 `vout` | K = 64 `vout` |
|---|---|---|---|---|---|
| 0 dBm, 10 kOhm | 67.233 % | 67.220 % | 67.221 % | 2.59268 V | 2.59270 V |
| +3 dBm, 10 kOhm | 62.819 % | 62.801 % | 62.804 % | 3.53984 V | 3.53992 V |
| -10 dBm, 100 kOhm | 37.769 % | 37.800 % | 37.800 % | 1.94423 V | 1.94422 V |
| -20 dBm, 100 kOhm | 62.189 % | 62.187 % | 62.188 % | 0.78859 V | 0.78859 V |

## Against the rf bench at tt

Each point ran on the `rfdc_rect` schematic at tt behind the L-section synthesised from its own input impedance and settled by the steady-state check (`make predict-study`, which writes `tests/cases/predict_vs_bench.toml`). The predictor ran behind the same match (`benches/study/predict_vs_bench.py compare`, saved in `build/study/predict_vs_bench.txt`). The stated error is 3 points of PCE and 5 % of `vout`.

| Point | PCE bench | PCE predicted | Error | `vout` bench | `vout` predicted | Error | Zin error | vterm error |
|---|---|---|---|---|---|---|---|---|
| -20 dBm, 10 kOhm | 38.46 % | 39.54 % | +1.08 | 0.1961 V | 0.1989 V | +1.40 % | 1.96 % | +0.28 % |
| -15 dBm, 10 kOhm | 54.94 % | 56.02 % | +1.07 | 0.4168 V | 0.4209 V | +0.97 % | 1.86 % | +0.26 % |
| -10 dBm, 10 kOhm | 66.97 % | 68.02 % | +1.05 | 0.8183 V | 0.8247 V | +0.78 % | 1.74 % | +0.77 % |
| -5 dBm, 10 kOhm | 70.44 % | 71.47 % | +1.03 | 1.4925 V | 1.5033 V | +0.73 % | 1.49 % | +0.68 % |
| 0 dBm, 10 kOhm | 66.07 % | 67.22 % | +1.15 | 2.5704 V | 2.5927 V | +0.87 % | 1.28 % | +0.82 % |
| +3 dBm, 10 kOhm | 61.53 % | 62.80 % | +1.27 | 3.5040 V | 3.5398 V | +1.02 % | 1.24 % | +0.98 % |
| -20 dBm, 100 kOhm | 58.74 % | 62.19 % | **+3.44** | 0.7664 V | 0.7886 V | +2.89 % | 2.36 % | +1.52 % |
| -15 dBm, 100 kOhm | 49.15 % | 51.38 % | +2.23 | 1.2467 V | 1.2746 V | +2.24 % | 1.97 % | +2.44 % |
| -10 dBm, 100 kOhm | 36.35 % | 37.80 % | +1.45 | 1.9065 V | 1.9442 V | +1.98 % | 1.76 % | +2.28 % |
| -5 dBm, 100 kOhm | 25.49 % | 26.59 % | +1.10 | 2.8393 V | 2.8999 V | +2.13 % | 1.57 % | +2.40 % |
| 0 dBm, 100 kOhm | 17.94 % | 18.79 % | +0.86 | 4.2352 V | 4.3350 V | +2.36 % | 1.55 % | +2.49 % |
| +3 dBm, 100 kOhm | 14.72 % | none | | 5.4198 V | none | | | |

The Zin error is the magnitude of the difference over the magnitude of the bench impedance. The terminal voltage is the largest of gate-source, gate-drain and drain-source over the four devices, and at every point it lies between gate and drain.

Ten of the twelve points lie within the stated error. Two are listed misses:

- -20 dBm into 100 kOhm reads 3.44 points over. The predictor is optimistic at every point, by 1 to 1.3 points into 10 kOhm and more at low power into 100 kOhm, where the device losses are a larger share of the input. Driven in ngspice by the predicted waveforms at that point, Mp1 dissipates 0.87 uW against 0.45 uW on the tables and Mn1 0.62 uW against 0.44 uW, and the gate terminal takes most of the difference while the mean drain currents agree within 0.7 % (`benches/study/predict_drive.py -20 100e3`). The tables hold quasi-static charges read at 1 MHz, so they miss a loss that the kit model shows at 900 MHz. Its source in the model is not traced yet (review P2).
- +3 dBm into 100 kOhm gives no figure. `vout` settles at 5.4 V and Vds of the off devices passes the 5 V edge of the tables by 1.2 V, so the solution is refused (review P3).

The waveform distances of the drain waveforms to the flipped class-E target are printed with every prediction. At 0 dBm into 10 kOhm `micawave predict` gives 0.87 (voltage) and 1.9 (current) for Mn1 as the rms form of eq. 28. The CCDD cell is not a class-E rectifier, and the figure is a descriptor for the search rather than a target yet.

Only tt was compared. ss_cold and ff_hot come with the proof step.

## Speed

`make predict-benchmark` times one predicted point against one settled ngspice run of the same point on the schematic, each on one thread and the median of three. The predicted point includes the ngspice reading of the passive instances, with the tables already loaded.

| Point | Predictor | Settled ngspice run | Ratio |
|---|---|---|---|
| 0 dBm, 10 kOhm | 0.371 s | 5.12 s | 13.8 |
| -10 dBm, 100 kOhm | 0.294 s | 4.58 s | 15.6 |

The goal is 50, and a ratio under 20 is unmet, so both points are listed. How the predictor's time divides between the ngspice reading of the passives, the spline evaluations and the Jacobian is not measured yet.
