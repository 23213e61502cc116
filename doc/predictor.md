# Harmonic-balance predictor

`micawave.predict` solves the periodic steady state of the rf bench around `rfdc_rect` in the frequency domain, so that the search can evaluate a design without a transient. The unknowns are harmonics 0 to K of every node of the cell. Device currents and charges come from the device tables on a time grid of 4K samples a period, and the linear network enters as one admittance matrix per harmonic. The solve is Newton's method with the Jacobian from the table derivatives.

## Network

The passive instances of the cell (Cx, Cy and Rg, with the parasitic capacitance of rhigh to its bulk) are read from the kit models in one ngspice run per netlist and corner. Each terminal of each instance is driven in turn, at DC by `op` and at harmonics 1 to K by `ac`, so the admittances are those of the kit at the corner and no model equation is retyped. The bench elements are the ones of `benches/rf_rect.sp`: each side of the balun is V/2 behind 25 Ohm and the series inductor, Csh lies across the inputs, `vbn` sits behind the NMOS replica resistance to `gnd` and `vbp` behind the PMOS one to `vout`, and the storage capacitor and the load sit on `vout`.

The resistors of each device's network (Devices) are stamped with these elements. The nodes that touch no channel or junction (`rfp`, `rfn`, `vbn`, `vbp`, the gate terminals and the inner bulk node of each device) are eliminated at each harmonic before Newton runs and are recovered from the solution. The reading of the 0.5 pF Cy unit matches the kit's area and perimeter capacitance by hand within 0.2 % (`test_the_cy_unit_is_the_kit_capacitance_by_hand`).

## Devices

Each device is read as the extraction gives it, instances of two fingers without `m`, with the bulk on the source. The instances of one device share drain, gate and source and have one width, so they are read as one device of their summed width and count, and their inner nodes move alike. An instance of another finger count, with `m`, with its bulk elsewhere or of another length is refused with its name, width and finger count. Any finger width is read.

The kit's model (PSP103 behind the kit's subcircuits at rfmode = 0) puts a resistive network on every instance, and the predictor gives each device the same network.

| Branch | Between | Element |
|---|---|---|
| RG | gate and intrinsic gate GP | gate resistance |
| RWELL | bulk terminal and inner bulk node BI | well resistance |
| RBULK | BI and intrinsic bulk BP | bulk resistance |
| RJUNS, RJUND | BI and the junction nodes BS, BD | junction resistances |
| channel | drain, GP, source, BP | the device tables: Id and the gate, drain and bulk charges over Vgs, Vds and Vbs |
| source junction | BS and source | the junction table of cjs |
| drain junction | BD and drain | the junction table of cjd |

The channel and the junctions are scaled by width from the table unit. The resistances are read for one instance of two fingers of the device's finger width at the corner, by one ngspice operating point of the kit's instance (`micawave.instances`), never retyped, and divided by the instance count. PSP103 reports the gate resistance as the instance applies it (`rg`) and the others per finger (`lp_rbulk`, `lp_rwell`, `lp_rjuns`, `lp_rjund`), and it applies each branch as m NF over its value. The reading divides the per-finger values by `lp_rg / rg`, which is m NF, 2 here. Taken as printed, the bulk network stood at twice its value and the predictor read 0.3 to 1.4 points of PCE under the bench (AC check below). The values do not change with the corner.

| Device | Finger | RG | RBULK | RWELL | RJUNS, RJUND | Gate-bulk overlap |
|---|---|---|---|---|---|---|
| nmos | 2.5 um | 41.70 Ohm | 800 Ohm | 800 Ohm | 450 Ohm | 0.267 fF |
| nmos | 10 um | 53.81 Ohm | 200 Ohm | 200 Ohm | 112.5 Ohm | 0.267 fF |
| pmos | 5 um | 35.82 Ohm | 400 Ohm | 200 Ohm | 225 Ohm | 0 |
| pmos | 10 um | 54.41 Ohm | 200 Ohm | 100 Ohm | 112.5 Ohm | 0 |

The kit gives the gate-bulk overlap a finger whatever its width, so the table scaled by width carries 1.07 fF into a 10 um NMOS instance instead of 0.267 fF. The predictor puts the difference between the intrinsic gate and bulk as a linear capacitor, read with the network, which is zero at the table's finger width.

BI touches only resistors, and the gate terminals only Cy, Rg and RG, so they are eliminated with the bench nodes, and Newton works on the drains, `vout`, and GP, BP, BS and BD of each device. The intrinsic bulk swings by 0.15 V at most in the comparison into 10 kOhm (+3 dBm at ss_cold) and by 0.20 V into 100 kOhm (0 dBm at ss_cold), within the table's 0.6 V. A solution that leaves the bulk axis or drives a junction past the end of its table is refused like one that leaves Vgs or Vds.

The gate, drain and bulk charges are integrated from the capacitances with their own voltage last within each bulk slice, from the charge at Vgs = Vds = 0 integrated along Vbs, so that Cgg and Cdd hold within 1 % where the cubic fit of the charge allows and the current of a periodic charge has no mean. The capacitance tables are not exactly derivatives of one charge, so a transcapacitance carries the rest (review P1).

### AC check of the network

`make instance-ac` (`benches/study/instance_ac.py`) reads the gate admittance of one kit instance in ngspice with drain, source and bulk grounded, at Vgs = 0 and |Vgs| = 1.5 V, at 1 MHz and 900 MHz, for both devices at the three table corners at the table finger and at 10 um. The same admittance is solved from the predictor's parts, the network of `micawave.instances` and the table's capacitances at the bias. At the table fingers every figure agrees within 0.01 %.

| Case, 900 MHz | Re(Ygg)/w^2 ngspice | predictor | Im(Ygg)/w ngspice | predictor |
|---|---|---|---|---|
| nmos tt 2.5 um, off | 12550.7 Ohm fF^2 | 12550.7 | 5.932 fF | 5.932 |
| nmos tt 2.5 um, on | 6250.6 Ohm fF^2 | 6250.6 | 12.012 fF | 12.012 |
| pmos tt 5 um, off | 32114.7 Ohm fF^2 | 32114.7 | 10.291 fF | 10.291 |
| pmos tt 5 um, on | 17158.0 Ohm fF^2 | 17158.0 | 21.769 fF | 21.769 |
| nmos tt 10 um, off | 66110.4 Ohm fF^2 | 66122.6 (+0.02 %) | 22.982 fF | 22.926 (-0.2 %) |
| nmos tt 10 um, on | 122277.4 Ohm fF^2 | 120281.4 (-1.6 %) | 47.626 fF | 47.235 (-0.8 %) |
| pmos tt 10 um, off | 78972.8 Ohm fF^2 | 79682.8 (+0.9 %) | 20.494 fF | 20.578 (+0.4 %) |

At 1 MHz the real part is RG Cgg^2 + (RBULK + RWELL) Cgb Cbg within 0.05 % at the table fingers, and the bulk path carries most of it at Vgs = 0 (11094 of 12562 Ohm fF^2 for the NMOS at tt), so a bulk network at twice its value reads 88 % high and a doubled RG 12 % high. Between 1 MHz and 900 MHz the figure moves by 0.1 % at most, because w R C stays under 0.025. With the bulk on the source, Ygg holds RG and the sum RBULK + RWELL. A swap of RBULK and RWELL or a change of the junction branches moves it by under 0.04 %. At 10 um the scaling of the channel by width leaves up to 1.6 % (NMOS, on) and 0.9 % (PMOS), and without the overlap correction the NMOS off case read 12.9 % high. With the instance's own capacitances read from ngspice every figure of the 10 um fingers agrees within 0.01 %, so the network is complete and the remainder is the width scaling.

## Solver

The start is the first-cut `vout` for the cell's sizes, with each gate at its level and the drains at half of `vout`. Each Newton step is limited to 0.5 V at any sample and halved until the largest imbalance falls. A solve converges when every node balances within 1e-10 A at every harmonic and the last step moves no sample by more than 0.1 uV. Where the direct solve fails, the power is stepped up from 20 dB below the point by continuation, and from 40 dB below where Newton stalls at the first step too (a grid design with 55 fF of Cy and 0.8 V of bias at -10 dBm into 100 kOhm and ss_cold, `test_a_continuation_that_stalls_at_its_first_power_starts_lower`). A solve that does not converge within 60 iterations raises an error with its residual and returns no figure, and so does a solution that leaves the tables. Every point of the comparison but one converged directly, in 7 to 20 iterations, and -15 dBm into 100 kOhm at ff_hot took 33 iterations over six steps of continuation.

`predict_matched` sizes the L-section on the predicted input impedance at tt until it moves by less than 0.5 %, and keeps it at the other corners as the bench match is kept. `micawave predict` prints the figures of one point, behind that own match or behind `--lseries` and `--cshunt`.

## Harmonics and grid

K was chosen by solving with K = 8, 12, 16, 24, 32, 48 and 64 at 4K samples, and K = 24 at 8K, at six points behind the matches of the comparison. From K = 12 on, PCE lies within 0.005 points, `vout` within 0.005 % and the input impedance within 0.02 % of K = 64 at every point, and doubling the samples moves nothing past those. We take K = 16 at 64 samples. With the kit's network on every device the choice was checked again at four points behind the matches of the comparison below. K = 16 lies within 0.003 points of PCE, 0.003 % of `vout` and 0.003 % of the input impedance of K = 64.

| Point | K = 8 PCE | K = 16 PCE | K = 64 PCE | K = 16 `vout` | K = 64 `vout` |
|---|---|---|---|---|---|
| 0 dBm, 10 kOhm | 66.611 % | 66.603 % | 66.604 % | 2.58075 V | 2.58078 V |
| +3 dBm, 10 kOhm | 62.142 % | 62.128 % | 62.131 % | 3.52081 V | 3.52090 V |
| -10 dBm, 100 kOhm | 37.023 % | 37.059 % | 37.059 % | 1.92506 V | 1.92508 V |
| -20 dBm, 100 kOhm | 60.555 % | 60.555 % | 60.555 % | 0.77817 V | 0.77817 V |

## Against the rf bench

Each point ran on the `rfdc_rect` schematic of the first cut, in the two-finger form, at tt behind the L-section synthesised from its own input impedance and settled by the steady-state check, and ran again at ss_cold and ff_hot behind its match of tt (`make predict-study`, which writes `tests/cases/predict_vs_bench.toml`). -20 dBm into 100 kOhm at ss_cold did not settle within three restarts and settled on its retry with eight. The predictor ran behind the same match (`benches/study/predict_vs_bench.py compare`, saved in `build/study/predict_vs_bench.txt`). The stated error is 3 points of PCE and 5 % of `vout`.

| Point | Corner | PCE bench | PCE predicted | Error (points) | `vout` bench | `vout` predicted | Error | Zin error | vterm error | Bench cycles |
|---|---|---|---|---|---|---|---|---|---|---|
| -20 dBm, 10 kOhm | tt | 38.94 % | 38.93 % | -0.010 | 0.1973 V | 0.1973 V | -0.013 % | 0.09 % | +0.02 % | 310 |
| -15 dBm, 10 kOhm | tt | 55.41 % | 55.41 % | -0.001 | 0.4186 V | 0.4186 V | -0.001 % | 0.12 % | +0.00 % | 280 |
| -10 dBm, 10 kOhm | tt | 67.44 % | 67.43 % | -0.007 | 0.8212 V | 0.8212 V | -0.005 % | 0.10 % | +0.02 % | 280 |
| -5 dBm, 10 kOhm | tt | 70.91 % | 70.90 % | -0.006 | 1.4974 V | 1.4974 V | -0.004 % | 0.08 % | +0.01 % | 280 |
| 0 dBm, 10 kOhm | tt | 66.60 % | 66.60 % | -0.002 | 2.5808 V | 2.5807 V | -0.001 % | 0.12 % | +0.01 % | 280 |
| +3 dBm, 10 kOhm | tt | 62.13 % | 62.13 % | -0.004 | 3.5209 V | 3.5208 V | -0.003 % | 0.17 % | -0.01 % | 280 |
| -20 dBm, 100 kOhm | tt | 60.47 % | 60.55 % | +0.084 | 0.7776 V | 0.7782 V | +0.069 % | 0.08 % | -0.10 % | 970 |
| -15 dBm, 100 kOhm | tt | 50.25 % | 50.27 % | +0.013 | 1.2606 V | 1.2608 V | +0.013 % | 0.04 % | +0.01 % | 370 |
| -10 dBm, 100 kOhm | tt | 37.05 % | 37.06 % | +0.009 | 1.9248 V | 1.9251 V | +0.012 % | 0.05 % | +0.04 % | 370 |
| -5 dBm, 100 kOhm | tt | 26.03 % | 26.05 % | +0.017 | 2.8690 V | 2.8700 V | +0.034 % | 0.14 % | +0.08 % | 340 |
| 0 dBm, 100 kOhm | tt | 18.33 % | 18.36 % | +0.022 | 4.2818 V | 4.2844 V | +0.060 % | 0.10 % | +0.12 % | 335 |
| +3 dBm, 100 kOhm | tt | 15.05 % | none | | 5.4795 V | none | | | | 335 |

The Zin error is the magnitude of the difference over the magnitude of the bench impedance. The terminal voltage is the largest of gate-source, gate-drain and drain-source over the four devices.

| Point | ss_cold PCE bench | Error (points) | `vout` error | Cycles | ff_hot PCE bench | Error (points) | `vout` error | Cycles |
|---|---|---|---|---|---|---|---|---|
| -20 dBm, 10 kOhm | 29.94 % | -0.048 | -0.080 % | 570 | 43.71 % | +0.036 | +0.041 % | 280 |
| -15 dBm, 10 kOhm | 50.21 % | -0.037 | -0.036 % | 280 | 56.12 % | +0.025 | +0.022 % | 280 |
| -10 dBm, 10 kOhm | 67.75 % | -0.028 | -0.021 % | 280 | 64.23 % | +0.013 | +0.010 % | 280 |
| -5 dBm, 10 kOhm | 74.13 % | -0.015 | -0.010 % | 280 | 66.63 % | +0.004 | +0.003 % | 280 |
| 0 dBm, 10 kOhm | 68.88 % | -0.011 | -0.008 % | 280 | 63.64 % | -0.001 | -0.001 % | 280 |
| +3 dBm, 10 kOhm | 63.25 % | -0.002 | -0.002 % | 280 | 60.19 % | +0.004 | +0.003 % | 280 |
| -20 dBm, 100 kOhm | 56.93 % | -0.222 | -0.195 % | 1200 | 39.69 % | +0.055 | +0.069 % | 340 |
| -15 dBm, 100 kOhm | 55.30 % | -0.131 | -0.119 % | 970 | 37.41 % | +0.035 | +0.048 % | 370 |
| -10 dBm, 100 kOhm | 40.84 % | -0.042 | -0.051 % | 570 | 30.76 % | +0.015 | +0.025 % | 370 |
| -5 dBm, 100 kOhm | 27.71 % | +0.034 | +0.062 % | 370 | 23.39 % | +0.033 | +0.070 % | 280 |
| 0 dBm, 100 kOhm | 18.89 % | +0.034 | +0.089 % | 335 | 17.32 % | +0.022 | +0.064 % | 335 |
| +3 dBm, 100 kOhm | 15.32 % | none | | 335 | 14.47 % | none | | 335 |

Every point with a prediction lies within 0.23 points of PCE, 0.2 % of `vout`, 0.17 % of the input impedance and 0.15 % of the terminal voltage at all three corners. +3 dBm into 100 kOhm gives no figure at any corner. `vout` settles at 5.4 to 5.5 V and Vds of the off devices passes the 5 V edge of the tables by 1.0 to 1.3 V, so the solution is refused (review P3), and the point stays a listed miss.

On the tables alone, without the kit's network, the same comparison read 1 to 1.3 points of PCE over the bench into 10 kOhm and 3.44 points over at -20 dBm into 100 kOhm (review P2). The network is that loss. The intrinsic bulk moves behind RBULK and RWELL with the displacement current of the bulk and junction charges, the body effect follows, and the gate charge that couples to the bulk dissipates in the same resistors.

### Each device driven alone

`make predict-drive` (`benches/study/predict_drive.py`) drives Mp1 and Mn1 of the first cut alone in ngspice, as two instances each, by the predicted gate and drain waveforms at -20 dBm into 100 kOhm and at 0 dBm into 10 kOhm. Each terminal is a stack of one SIN source a harmonic and a DC source, run for four periods with a largest step of T/400 and `reltol` of 1e-5, and the last period is averaged over ngspice's own time points. Only the first period differs from the later ones. The predicted side is the harmonic-balance solution read at the same terminals, outside the network.

| Point | Device | Mean Id ngspice | predicted | Power ngspice | predicted | Gate power ngspice | predicted |
|---|---|---|---|---|---|---|---|
| -20 dBm, 100 kOhm | Mp1 | 3.891 uA | 3.891 uA | 0.5848 uW | 0.5843 uW | 0.1289 uW | 0.1288 uW |
| -20 dBm, 100 kOhm | Mn1 | -3.891 uA | -3.891 uA | 0.4656 uW | 0.4659 uW | 0.0462 uW | 0.0460 uW |
| 0 dBm, 10 kOhm | Mp1 | 129.1 uA | 129.0 uA | 87.45 uW | 87.41 uW | 0.613 uW | 0.610 uW |
| 0 dBm, 10 kOhm | Mn1 | -129.0 uA | -129.0 uA | 67.28 uW | 67.32 uW | 0.906 uW | 0.901 uW |

Before the network, the drive put 0.87 uW on Mp1 at -20 dBm against 0.45 uW on the tables, with PWL sources of 400 samples a period whose currents were read at the breakpoints. At a breakpoint the current of a capacitive terminal is C(v) times the slope of the segment that ends there, so the mean of v i over the breakpoints carries an error that falls as one over the sample count, and neither `method=gear` nor a finer step removes it. Read over ngspice's own time points the same run gave 0.73 uW, and with the sine drive 0.73 uW as well. The rest of the gap to the tables was the loss in the kit's network. With the resistances of the kit set to zero in scratch copies of its model files outside the project, the sine drive read 0.4522 uW for Mp1 against 0.4518 uW on the tables.

## The accepted design

`make accepted-vs-bench` (`benches/study/accepted_vs_bench.py`) predicts the accepted design of `benches/search.toml` as the search does, in the two-finger form (25 PMOS units and 1 NMOS unit a side), and settles it on its schematic behind the predicted matches as the search's confirmation does (`tests/cases/accepted_vs_bench.toml`). Two runs were not settled by the confirmation's 400-cycle final runs, nor with eight restarts of them, and ran again with final runs of 1600 cycles (0 dBm at tt, -10 dBm at ff_hot), because the PMOS gate mode of this design takes several hundred cycles (review O1).

| Corner | PCE predicted | settled | Error (points) | `vout` 0 dBm error | `vout` -10 dBm predicted | settled | Error | Unbiased `vout` error | Terminal voltage predicted | settled | Cycles (0 dBm, -10 dBm, unbiased) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 75.64 % | 75.67 % | -0.03 | -0.02 % | 1.922 V | 1.929 V | -0.38 % | -0.22 % | 3.223 V | 3.216 V | 1680, 1740, 940 |
| ss_cold | 75.56 % | 75.03 % | +0.53 | +0.35 % | 1.812 V | 1.802 V | +0.51 % | -0.08 % | 3.151 V | 3.130 V | 880, 970, 570 |
| ff_hot | 72.27 % | 72.56 % | -0.29 | -0.20 % | 1.591 V | 1.595 V | -0.30 % | -0.27 % | 3.278 V | 3.263 V | 880, 1680, 880 |

Every figure lies within the stated error. The search's own confirmation of this design, with each PMOS as one instance of 50 fingers, read 64.33 % at tt against 76.66 % on the tables, because that instance carries the bulk network at 25 times the resistance of 25 two-finger units (review P2). The intrinsic bulk of the accepted design swings by 0.027 V at 0 dBm, against 0.19 V on the first cut at 0 dBm into 100 kOhm.

Beside the settled rf bench on the extracted cell of the same design at tt (`make device-forms`, note "rfdc_rect", Schematic form), each behind its own match:

| Point | Predicted on the schematic | Settled on the schematic | Settled on the extracted cell |
|---|---|---|---|
| 0 dBm, 10 kOhm, PCE | 75.64 % | 75.67 % | 73.90 % |
| 0 dBm, 10 kOhm, `vout` | 2.750 V | 2.751 V | 2.718 V |
| 0 dBm, 10 kOhm, input impedance | 495.8 - j2108.7 Ohm | | 238.4 - j1587.2 Ohm |
| -10 dBm, 100 kOhm, PCE | 36.94 % | 37.22 % | 34.78 % |
| -10 dBm, 100 kOhm, `vout` | 1.922 V | 1.929 V | 1.865 V |

Against the settled schematic, the extraction costs 1.8 points of PCE and 1.2 % of `vout` at 0 dBm and 2.4 points and 3.3 % at -10 dBm, through the wiring and the devices with `pre_layout` = 0, which the predictor does not see. It predicts the schematic, and the search's figures carry that penalty until the predictor reads the extracted cell.

## Speed

`make predict-benchmark` times one predicted point against one settled ngspice run of the same point on the schematic, each on one thread and the median of three, in CPU time with the ngspice runs counted. The predicted point includes the ngspice reading of the passive instances, with the tables and the network of each device already in memory, as a trial of the search keeps them for every design of one finger width. Reading the network of both devices takes 0.107 s more. The figures below are from the run of this change (`build/study/predict_benchmark.txt`).

| Point | Predictor | Settled ngspice run | Ratio |
|---|---|---|---|
| 0 dBm, 10 kOhm | 0.353 s | 7.08 s | 20.1 |
| -10 dBm, 100 kOhm | 0.312 s | 9.54 s | 30.6 |

On the tables without the network the ratios were 13.8 and 15.6 (0.371 s and 0.294 s against 5.12 s and 4.58 s), and the settled runs behind the earlier matches took fewer cycles. The network adds four inner nodes a device to Newton, and the channel is a tensor spline over three axes, whose charges are read in one pass. The goal is 50, so both points stay listed. In a profile of the 0 dBm point (0.51 s of wall time with the network read) the three ngspice readings take 0.21 s, the spline evaluations 0.08 s and the linear solves of Newton 0.08 s.
