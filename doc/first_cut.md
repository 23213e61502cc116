# First cut from the device tables and the Bessel model

`micawave firstcut` sizes `rfdc_rect` at an operating point from a subthreshold model of the cell whose device parameters come from tables of the kit's devices. It gives the widths, Cx and Cy with a reason for each and the `vout` the model predicts. It is the starting point of the search, and `make run` runs it at the default point until the search replaces it.

## Device tables

`micawave.tables` runs one unit of each device in ngspice. The unit is one layout unit of the cell, two fingers of the cell's finger width at L = 0.45 um.

| Device | Unit | Corners |
|---|---|---|
| sg13_hv_nmos | W = 5 um, ng = 2 | tt, ss_cold, ff_hot |
| sg13_hv_pmos | W = 10 um, ng = 2 | tt, ss_cold, ff_hot |

The tables hold the intrinsic device of the kit's model, the part behind its gate and bulk resistances (note "Harmonic-balance predictor", Devices), so the bulk is driven apart from the source. Each table covers Vgs and Vds from -5 V to 5 V, which holds both directions of conduction and the terminal voltages of a cycle at 0 dBm (4.2 V at most on the extracted cell), and Vbs from -0.6 V to 0.6 V in seven slices, three times the largest swing of an intrinsic bulk in the predictor comparison (0.20 V at 0 dBm into 100 kOhm and ss_cold). A bias point outside is refused, such as the 8.8 V of +3 dBm into 100 kOhm. The drain current comes from nested DC sweeps on a Vgs step of 20 mV and a Vds step of 50 mV, refined to 10 mV within 0.3 V of Vds = 0, where a subthreshold current turns over within a few Vt, at each bulk slice. The nine capacitances dQx/dVy of gate, drain and bulk come from one AC run at 1 MHz a bias point, with three copies of the unit at the same bias and the gate, the drain and the bulk of one each driven, on a step of 100 mV refined to 25 mV within 1 V of Vds = 0, where a drain junction turns on. Currents are taken into the drain.

The source and drain junctions sit apart in the tables, as their capacitance against the bulk-side voltage from 6 V of reverse bias to 1 V forward, read from the kit's operating-point values cjs and cjd in a DC sweep of the bulk. At every capacitance point the same values are taken out of the terminal readings (the drain junction between bulk and drain, the source junction under the bulk), so the nine capacitances are those of the channel and its overlaps. PSP103 names the junctions of the swapped device where the drain conducts as the source (Vds < 0 of an NMOS, Vds > 0 of a PMOS), and the reading turns them back there. Read unturned, the PMOS tables lay up to 22 % of the largest Cgg off in Cdd. The junctions' DC currents stay in the drain current of the table. At 0.4 V of forward bias both junctions of a unit carry 0.7 nA (NMOS) and 1.3 nA (PMOS) at ff_hot.

The current is splined as asinh(Id / S(Vgs, Vbs)), with S the larger magnitude of the current at Vds = +-50 mV, and every table as a cubic tensor spline over its three axes. Near Vds = 0 the spline then follows the current itself, in weak inversion and in triode alike, and away from it the logarithm of the current. With a fixed scale of 1 pA instead, a point in triode 11.5 mV from Vds = 0 was off by 127 %. `terminal_capacitance` gives the capacitances at the terminals with the junctions put back, as an AC reading with a grounded source gives them, and with Vbs = 0 those of a unit with its bulk on its source, which the first cut uses.

`make tables` writes the tables under `build/tables/`. Each carries a hash of the kit's MOS model files, the PSP library, the decks and the table format, so it is built again when either changes, and a table whose hash or format differs is refused with the request to run `make tables`. Building all six took 2 min 1 s on eight cores with nothing else running (`make tables` after a change of the junction grid), one DC run and seven capacitance runs a table.

### Interpolation error

`make tables-check` runs ngspice at 400 bias points off the grid with a fixed seed, 300 spread over the whole plane and 100 in the square |Vgs| < 0.8 V, |Vds| < 0.5 V, each at a bulk voltage drawn within the table and with its drain junction less than 0.55 V forward, and the PMOS at the same points with every sign turned. It compares the current and the nine terminal capacitances there. The current is judged relative to itself above 1 nA a unit and in absolute terms below it. A capacitance error is taken relative to the largest Cgg among the points, and the table gives the largest of the nine.

The 287 points a table whose junctions lie within 0.3 V of forward bias:

| Table | Id median | Id 95 % | Id largest | Id below 1 nA | Capacitance 95 % | Capacitance largest |
|---|---|---|---|---|---|---|
| nmos tt | 0.006 % | 0.10 % | 0.37 % | 16.8 pA | 0.33 % | 2.02 % |
| nmos ss_cold | 0.001 % | 0.15 % | 0.50 % | 0.3 pA | 0.33 % | 3.10 % |
| nmos ff_hot | 0.018 % | 0.53 % | 9.02 % | 123.7 pA | 1.37 % | 7.80 % |
| pmos tt | 0.011 % | 0.33 % | 1.13 % | 33.4 pA | 0.12 % | 1.82 % |
| pmos ss_cold | 0.011 % | 0.73 % | 1.50 % | 24.2 pA | 0.18 % | 1.27 % |
| pmos ff_hot | 0.014 % | 0.59 % | 14.15 % | 26.4 pA | 0.19 % | 4.38 % |

The other 113 points, with a junction more than 0.3 V forward:

| Table | Id median | Id 95 % | Id largest | Id below 1 nA | Capacitance 95 % | Capacitance largest |
|---|---|---|---|---|---|---|
| nmos tt | 0.026 % | 3.81 % | 22.91 % | 515.5 pA | 4.98 % | 31.82 % |
| nmos ss_cold | 0.006 % | 0.74 % | 1.91 % | 64.5 pA | 1.42 % | 27.77 % |
| nmos ff_hot | 0.214 % | 15.25 % | 73.54 % | 58.1 nA | 16.11 % | 29.16 % |
| pmos tt | 0.013 % | 0.40 % | 1.85 % | 1357 pA | 1.31 % | 2.48 % |
| pmos ss_cold | 0.018 % | 2.60 % | 4.18 % | 6.7 pA | 0.78 % | 1.56 % |
| pmos ff_hot | 0.048 % | 22.61 % | 782.4 % | 46.2 nA | 1.44 % | 5.28 % |

There the junction's diffusion charge and current rise by a decade every 60 to 70 mV, faster than cubic splines across bulk slices 0.2 V apart follow, and the NMOS charges change by several femtofarads within 0.1 V of Vbs where the drain junction turns on at negative Vgs (at Vgs = -0.7 V and Vds = -0.35 V at ff_hot, Cgd steps from -2.0 fF at Vbs = 0.1 V to -8.1 fF at 0.2 V). The conducting PMOS drives its drain junction into that region at the higher powers, up to 0.65 V forward at +3 dBm into 10 kOhm and ss_cold in the predictor comparison and 0.71 V on the grid design with 15 fF of Cy and 0.4 V of bias at 0 dBm into 10 kOhm. Those points are still predicted within 0.01 and 0.05 points of PCE of their settled runs, because the PMOS points of the forward group lie within 1.85 % in Id at tt. The junction current sits in the drain table at the intrinsic bulk there, not behind RJUND. On a uniform 100 mV grid of Vds the capacitance errors of the first tables reached 12 % of the largest Cgg where the drain junction turns on, and the refined grid removes that.

## Device figures

The threshold is found by linear extrapolation at the peak of gm, with |Vds| = 0.1 V (Vgs at the peak, less Id / gm, less Vds / 2). I_s0 is read as the CCDD thesis does in its Section 3.4.2.1: the drain current at |Vgs| equal to the threshold, here at |Vds| = 0.1 V with the drain term 1 - exp(-Vds / Vt) of its eq. 3.1 taken out. The slope factor n is fitted from the tables over the weak-inversion decade of the replica fit (0.1 to 1 nA a square). The capacitances are those of a unit at 0.4 V of gate bias and Vds = 0.

| Corner | Device | \|Vth\| (V) | I_s0 / W (uA/um) | n | Cgg a unit (fF) | Cdd a unit (fF) |
|---|---|---|---|---|---|---|
| tt | nmos | 0.650 | 0.699 | 1.388 | 5.43 | 2.62 |
| tt | pmos | 0.658 | 0.278 | 1.501 | 9.69 | 3.70 |
| ss_cold | nmos | 0.745 | 0.641 | 1.371 | 5.27 | 2.61 |
| ss_cold | pmos | 0.780 | 0.252 | 1.476 | 9.34 | 3.63 |
| ff_hot | nmos | 0.550 | 0.755 | 1.454 | 5.99 | 2.83 |
| ff_hot | pmos | 0.537 | 0.309 | 1.536 | 12.11 | 5.23 |

At the tt threshold of the NMOS (0.6499 V) ngspice gives 3.4242 uA at Vds = 0.1 V, and the hand calculation of eq. 3.1 gives I_s0 / W = 0.6995 uA/um, against 0.6992 uA/um from the tables (`tests/cases/is0_reading.toml`). The fitted n lies within 6 % of the replica fit on its 10 um / 1 um device.

## Eq. 3.7 and the quadrature of eq. 3.6

`micawave.bessel` holds the model of the CCDD thesis (Section 3.3). Each PMOS conducts forward while Va cos(wt) lies above V_Rec (eq. 3.3) and backward for the rest of the period (eq. 3.4), and eq. 3.5 takes the charge of both PMOS. With n = 1 the two integrals join into one over the whole period (eq. 3.6), whose Bessel form gives

I_load = 2 I_s0 [I0(2 Va / Vt) - exp(V_Rec / Vt) I0(Va / Vt)].

The quadrature of eq. 3.6 confirms this form within 1e-8 at nine points from Va = 2.6 mV to 3 V and V_Rec from -0.2 V to 3.5 V (`test_two_pmos_form_matches_the_quadrature`). Eq. 3.7 as printed, V_Rec = Vt ln[(I_s0 I0(2 Va / Vt) - I_load) / (I_s0 I0(Va / Vt))], drops the factor 2 of eq. 3.5, so it equals the confirmed form with I_s0 halved. At Va = 0.1 V, Vt = 25.85 mV, I_s0 = 1 nA and I_load = 10 nA the printed form gives 89.71 mV and the confirmed form 90.10 mV, and at the printed output the quadrature returns 20 nA, twice the load (`test_printed_form_is_the_two_pmos_form_with_i_s0_halved`). Both forms are kept, as `vrec_printed` and `vrec_two_pmos`.

`vrec_slope` keeps the fitted n in the exponents of eq. 3.3 and eq. 3.4. The forward and reverse integrals then differ in form, so it integrates them on their own, split where Va cos(wt) = V_Rec, and solves for V_Rec. With n = 1 it agrees with `vrec_two_pmos` within 1e-9 (`test_slope_form_with_n_of_1_is_the_two_pmos_form`).

A load current at or above the capacity of the devices, 2 I_s0 I0(2 Va / (n Vt)), leaves the logarithm without an argument. Every form then raises `NoSolution` with the load and the capacity, and returns no number. A resistive load always has a solution between 0 and the open-circuit output, so the error comes from a current load alone.

## Cell model

In eq. 3.3 and eq. 3.4 each PMOS gate is the opposite drain node, as in the plain CCDD, so the reverse gate drive grows with V_Rec. In `rfdc_rect` the gates are coupled through Cy and biased through Rg from `vbn` above `gnd` and from `vbp` below `vout`, so the reverse gate drive stays at the bias. The first cut applies eqs. 3.1 to 3.6 to this cell instead.

Each drain node carries Va cos(wt) over a mean Vx, and each gate carries its bias plus g Va cos(wt) from the opposite input, g being Cy / (Cy + Cgg). The devices follow the weak-inversion form with bulk on source, I_s0 exp(Vgs / (n Vt)) (1 - exp(-Vds / Vt)), with I_s0 moved from the threshold to the bias along the fitted slope. In steady state each PMOS carries half the load and Cx no mean current, which gives for each device type

V_share = Vt ln[ I0((1 + g / n) Va / Vt) / ( I0(g Va / (n Vt)) + I_load / (2 I_s0) ) ],

with V_share the voltage the type holds (vout - Vx for the PMOS, Vx for the NMOS), and vout the sum of the two. The dissipation of the devices follows in closed form from I0 and I1, and the gates lose (g Va)^2 / (2 Rg) each. Behind a lossless match the cell draws the available power, which fixes Va, and the load line fixes vout. A load current that leaves vout at or below 0 V raises `NoSolution`. The mean currents and the dissipation agree with a quadrature of the device currents to 1e-7 (`tests/test_firstcut.py`).

The model holds while every gate stays below threshold. `micawave firstcut` prints the peak gate drive (bias plus g Va) against the lower threshold and says `model_range = outside` when it passes, because `vout` is then no prediction (Against the rf bench).

## Sizing rules

| Quantity | Rule |
|---|---|
| Gate bias | 0.4 V for both types, the bench level |
| PMOS width | Whole units (2 x 5 um), the largest `vout` of the cell model at the operating point over 1 to 32 units |
| NMOS width | Whole units (2 x 2.5 um) with the I_s0 at the bias of the PMOS, about 1.09 NMOS units a PMOS unit at tt |
| Cy | 9 times the gate capacitance at the bias, so 0.9 of the input swing reaches each gate |
| Cx | 25 times the drain capacitance at `xp`, a 4 % drop of the swing |
| Rg | 220 kOhm, as on the schematic |

At the default point (900 MHz, 0 dBm, 10 kOhm, tt) `make run` prints one PMOS unit (10 um), one NMOS unit (5 um), Cx of 158 fF, Cy of 49 fF (NMOS) and 87 fF (PMOS), and a `vout` of 1.42 V with `model_range = outside`, because the gates reach 1.05 V against a threshold of 0.65 V. The width search then ends at its smallest width, and the reason line says so. At -25 dBm into 100 kOhm (`micawave firstcut --power -25 --rload 100e3`) the gates stay below threshold, and the first cut takes 8 PMOS units and 9 NMOS units for 0.48 V.

## Against the rf bench

`make firstcut-study` runs the rf bench on the schematic of `rfdc_rect` at tt, settled under the steady-state check behind a match that `micawave match` iterates for each point, and sets the cell model beside it on the schematic's sizes (10 um and 20 um, Cy of 0.5 pF, Rg of 220 kOhm, 0.4 V of bias). The runs at -25 and -20 dBm start from the match that -15 dBm converged to (review case F7). The bench figures are from the run of the change that brought the held start, which settles these points in 280 to 680 cycles. The stated error of the first cut is 10 % of `vout` from -25 to -10 dBm.

| Point | Bench `vout` | Bench PCE | Cycles | Model `vout` | Model PCE | Peak gate drive | Error of `vout` |
|---|---|---|---|---|---|---|---|
| -25 dBm, 100 kOhm | 0.418 V | 55.3 % | 680 | 0.466 V | 68.7 % | 0.667 V | +11.4 % |
| -20 dBm, 100 kOhm | 0.766 V | 58.7 % | 680 | 0.798 V | 63.7 % | 0.805 V | +4.1 % |
| -15 dBm, 100 kOhm | 1.247 V | 49.2 % | 480 | 0.981 V | 30.4 % | 0.892 V | -21.3 % |
| -10 dBm, 100 kOhm | 1.907 V | 36.4 % | 280 | 1.096 V | 12.0 % | 0.948 V | -42.5 % |
| 0 dBm, 10 kOhm | 2.570 V | 66.1 % | 280 | 1.272 V | 16.2 % | 1.034 V | -50.5 % |

The threshold is 0.650 V (NMOS) and 0.658 V (PMOS), so the gates pass it at every point, barely at -25 dBm. The model meets the stated error at -20 dBm only. Above it the error grows with the gate drive, and the model's PCE falls much faster than the bench's (12 % against 36 % at -10 dBm), so the model loses too much in the devices. The likely cause is the exponential form, which overstates the current of a gate past threshold and with it the reverse current while the gate turns on. We have not split the loss by device and direction to confirm this. At -25 dBm the model reads 11.4 % high, and we have not found the loss it misses there. The three points outside the stated error are listed misses (`test_cell_model_vout_against_the_rf_bench`, which holds the bench figures of this run in `tests/cases/firstcut_vs_bench.toml`).

## Limits

- The model holds below threshold only, which into 100 kOhm means about -25 dBm and below. Above it the predictor on the tables takes over.
- The model draws no power through a capacitance. At 0, -10 and -20 dBm the width search ends at its smallest width, and Cx and Cy come from ratios, not from the loss they cause.
- The unit of the tables is one layout unit, and a device of several units is scaled by its width. The edge terms of the junctions make this exact only for whole units of the same finger width.
