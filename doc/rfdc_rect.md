# rfdc_rect

`rfdc_rect` is the cross-coupled differential-drive (CCDD) core of the rectifier. Each input drives its side of the cell through a series capacitor Cx. On the positive half cycle `rfp` is high, the PMOS on the `rfp` side and the NMOS on the `rfn` side conduct, and charge moves from the input into `vout`. The other pair conducts on the negative half cycle. Every gate is driven from the opposite input through a capacitor Cy of its own, the individual-capacitor coupling of the CCDD thesis (Section 4.2.4), so the pumping charge on Cx does not shift the gate bias. The gates are biased through Rg from `vbn` (NMOS, against `gnd`) and `vbp` (PMOS, against `vout`), which the bench supplies now and `rfdc_gate` will supply in the block.

## Ports

| Port | Direction | Description |
|---|---|---|
| `rfp`, `rfn` | in | Differential RF input, DC blocked by Cx |
| `vout` | out | Rectified output, also the n-well of both PMOS |
| `gnd` | ground | Ground and substrate, the NMOS bulks |
| `vbn` | in | NMOS gate bias, against `gnd` |
| `vbp` | in | PMOS gate bias, against `vout` |

## Internal nodes

| Net | Joins |
|---|---|
| `xp`, `xn` | Cx, and the drains of the NMOS and PMOS on that side |
| `gn1`, `gp1` | Gates of Mn1 and Mp1 (`rfp` side), coupled from `rfn` |
| `gn2`, `gp2` | Gates of Mn2 and Mp2 (`rfn` side), coupled from `rfp` |

## First-cut sizes

The sizes are a hand first cut, kept in `benches/first_cut.toml` in the form of the sizes file that `micawave size` writes. `micawave apply --sizes benches/first_cut.toml` types out `xschem/rfdc_rect.sch` from it, and the schematic names that command on its own text line. The search will replace the sizes through the same command. The schematic stays the one source of sizes for the layout, because the layout generator reads them from the netlist that xschem writes, and a test holds the committed schematic to what its command types out.

| Device | Value | Reason |
|---|---|---|
| Mn1, Mn2 (sg13_hv_nmos) | W = 10 um, L = 0.45 um, 4 fingers of 2.5 um as two instances of two fingers | Shortest 3.3 V channel, for the least series resistance per unit of gate capacitance |
| Mp1, Mp2 (sg13_hv_pmos) | W = 20 um, L = 0.45 um, 4 fingers of 5 um as two instances of two fingers | Twice the NMOS width for about the same on-conductance at the lower hole mobility, so both half cycles see a similar path. The PMOS could take 0.40 um, but one length keeps the pairs alike. |
| Cxp, Cxn (cap_cmim) | 4 units of 18.2 x 18.2 um, 2.0 pF | 88 Ohm at 900 MHz, under 4 % of the 4.7 kOhm differential input reactance of the cell at -10 dBm |
| Cyn1, Cyn2, Cyp1, Cyp2 (cap_cmim) | 18.2 x 18.2 um, 0.50 pF | 12 to 24 times the gate capacitance of the PMOS (21 to 42 fF) and 22 to 44 times that of the NMOS (11 to 22 fF), so over 90 % of the input swing reaches the gate |
| Rgn1, Rgn2, Rgp1, Rgp2 (rhigh) | w = 0.5 um, l = 68 um, 220 kOhm at tt | The low end of the 200 kOhm to 1 MOhm range, for the PSRR trade-off below |

Rg sets two things that pull apart. With RF off, `rfp` and `rfn` carry 0.2 to 0.4 of any ripple on `vout`, and each gate picks it up through Cy. For 40 dB at 10 kHz the ripple share times w Cy times the impedance of the gate's DC path must stay at or below 0.005. With Cy = 0.5 pF and a share of 0.4 that bounds the path at 400 kOhm, and about 240 kOhm of it will be the diode-connected replica of `rfdc_gate` (n Vt / I with n = 1.4 at 150 nA). Rg should therefore be small. Rg also dissipates the RF gate swing, Vg^2 / (2 Rg) per gate, which is 2.3 uW at a 1 V gate amplitude and 220 kOhm, a loss that counts at -10 dBm. We take 220 kOhm, which lies about 15 % over the 400 kOhm path bound at the worst share of 0.4 and within it at 0.3. The psrr bench and the PSRR constraint of the search will settle the value.

Cx and Cy use one square unit, so the two arrays are regular and every capacitor sees the same edge.

## Schematic form

Every rectifier device is drawn in the schematic as repeated instances of two fingers, one for each two-finger unit of the layout, with no `m=`. `micawave apply` types them out from the unit count and the finger width of each type (`micawave/schematic.py`), and names them `Mn1_1`, `Mn1_2` and so on. The netlist reader of the layout and the predictor read the instances of one device as one and refuse any other form.

The form matters because of what the extraction and the kit model do with an instance. The extraction gives every finger its own PSP instance at pre_layout = 0, with half of the inner diffusion as its drain and the whole outer one as its source. The kit model puts a gate resistance and a bulk and a well resistance on every instance (rshg, rgo, rbulko and rwello), fixed per instance and not scaled by the finger count. A two-finger instance of the kit carries exactly the diffusion areas and perimeters of a layout unit, so it differs from the two extracted fingers of that unit only in that its network serves both of them.

We chose the form against the extracted cell with `make device-forms` (`benches/study/device_forms.py`). It runs the settled rf bench at tt at both binding points behind matches sized on the extracted cell, with the design's own gate bias at tt, on the extracted netlist and on netlists of the same design with every device in one of these forms:

| Form | Instances of a device |
|---|---|
| `one` | one instance of every finger, the form of the first release |
| `two` | one instance of two fingers for each layout unit, the chosen form |
| `two_12u5` | instances of two 12.5 um fingers for the PMOS, the same width |
| `single_12u5` | instances of one 12.5 um finger for the PMOS |
| `single` | one instance for each finger, with the kit's own diffusions of a lone finger |
| `layout` | one instance for each finger, with the diffusions of the layout written out by the study |

Each form runs twice. On the schematic (`schematic_`) it sits among the schematic's passives with no wiring, at pre_layout = 1 as the schematic has it. Put into the extracted netlist (`wired_`), it replaces the extracted devices and keeps their wiring and pre_layout = 0, so that it differs from the extracted cell by the form of its devices alone. The diffusions that the study writes for the `layout` form are those that Magic extracts, 0.95 um2 and 5.38 um of drain and 1.7 um2 and 10.68 um of source for a 5 um finger (`test_the_layout_form_writes_the_diffusions_that_the_extraction_gives`).

The table gives the accepted design of `benches/search.toml` (trial 283 of `make search`, each PMOS 25 units of two 5 um fingers, each NMOS one unit of two 2.5 um fingers), drawn by the present generator and extracted (234.04 x 55.34 um, clean in DRC and LVS). Its matches were sized on the extracted cell by `benches/study/device_forms.py match` (the command of `make device-forms-match`) and are kept in `benches/study/device_forms_match.toml`. From the match that the search predicted, the -10 dBm point did not settle within eight restarts, so it was started again from the section that an earlier sizing had reached on the same design drawn by an earlier commit of the generator (its Rg cut into other segments), and the file names both starts. The matches are 64.85 nH and 131.0 fF for 238.4 - j1587.2 Ohm at 0 dBm, 127.16 nH and 17.5 fF for 67.9 - j1676.1 Ohm at -10 dBm. Every run had up to eight restarts and final runs of 400 cycles, because the PMOS gate mode of this core outlasts the bench's budget (review O1), and a run that was not settled after them gives no figure. The figures are from `benches/study/device_forms.py run` behind those matches, the command of `make device-forms`, in the session of this change.

| Netlist | PSP instances | PCE at 0 dBm | `vout` at 0 dBm | Largest terminal voltage at 0 dBm | PCE at -10 dBm | `vout` at -10 dBm | PMOS fingers a device | CPU a cycle |
|---|---|---|---|---|---|---|---|---|
| extracted | 104 | 73.90 % | 2.7184 V | 3.341 V | 34.78 % | 1.8651 V | 50 | 343 to 344 ms |
| `schematic_one` | 4 | 37.64 % | 1.9401 V | 2.404 V | not settled | | 50 | 22 ms |
| `schematic_two` | 52 | 43.88 % | 2.0947 V | 2.517 V | 1.87 % | 0.4320 V | 50 | 164 to 175 ms |
| `schematic_two_12u5` | 22 | 43.45 % | 2.0844 V | 2.511 V | 1.82 % | 0.4265 V | 20 | 75 to 78 ms |
| `schematic_single_12u5` | 44 | 57.57 % | 2.3994 V | 2.861 V | not settled | | 20 | 146 ms |
| `schematic_single` | 104 | 58.06 % | 2.4095 V | 2.875 V | not settled | | 50 | 342 ms |
| `schematic_layout` | 104 | 44.24 % | 2.1033 V | 2.527 V | 1.85 % | 0.4295 V | 50 | 308 to 324 ms |
| `wired_one` | 4 | 67.29 % | 2.5941 V | 3.247 V | 30.34 % | 1.7419 V | 50 | 31 to 32 ms |
| `wired_two` | 52 | 73.70 % | 2.7147 V | 3.336 V | 34.68 % | 1.8622 V | 50 | 172 to 178 ms |
| `wired_single` | 104 | not settled | | | 8.56 % | 0.9250 V | 50 | 329 ms |
| `wired_layout` | 104 | 73.90 % | 2.7184 V | 3.341 V | 34.78 % | 1.8651 V | 50 | 317 to 330 ms |
| `wired_two_pre_layout` | 52 | 58.12 % | 2.4109 V | 2.916 V | not settled | | 50 | 170 ms |

A cycle of the plain transient at 0 dBm costs 304 to 334 ms on the extracted accepted design, 159.6 ms on its schematic in the two-finger form, 74 to 94 ms on the extracted first cut and 29.5 ms on its schematic, each the median of three runs of 100 cycles on one core of a quiet machine (`benches/cycle_cost.py`, the range over the runs of this change, note "CI time table"). The CPU times of the table are those of its own settled runs, which ran eight at a time with two start windows each and read up to 13 % over the quiet figures. Every form holds 50 PMOS fingers and 2 NMOS fingers a device, but for the two 12.5 um forms with 20 PMOS fingers.

Behind the same match no schematic form comes within 1 point of PCE and 2 % of `vout` of the extracted cell at either point, on the first cut or on the accepted design. The extraction adds the wiring capacitance and drops the device capacitance that pre_layout = 1 estimates, and the match of the -10 dBm point, with a loaded Q of 22 on the first cut and 29 on the accepted design, turns that shift of the input impedance into tens of points of PCE. On the accepted design at 0 dBm the two-finger form loses 15.6 points when only pre_layout goes back to 1 in the extracted wiring (`wired_two_pre_layout`), and another 14.2 points when the wiring goes as well (`schematic_two`), so both shares are large. The schematic is therefore compared with signoff only behind a match sized on its own impedance, as the search sizes its own match on the prediction, and the miss stays listed as `miss:schematic_behind_the_extracted_match_in_every_form`.

With the wiring held, the form of the devices alone decides, and there the two-finger form reads within 0.20 points of PCE and 0.15 % of `vout` of the extracted cell at both points, where the one-instance form of the first release reads 6.6 and 4.4 points low, because one instance sends the gate-to-bulk charge of 50 fingers through the bulk resistance of one. The one-finger instances with the layout's diffusions read the extracted cell exactly, and those with the kit's own diffusions of a lone finger read far off, because every drain then carries a whole outer diffusion. We take the two-finger form. It meets the tolerance on both designs, it is the unit that the layout draws, so the schematic and the layout count the same units, and it holds half the PSP instances of the one-finger form, so the search's confirmation runs cost half as much (160 against about 330 ms a cycle on the accepted design).

On the first cut the forms differ less, because each device holds only four fingers. `make device-forms-first-cut` runs the same comparison behind `benches/match.toml` with the bench bias of the rf_rect rows (0.4 V behind the replica resistances of `benches/replica.toml`):

| Netlist | PSP instances | PCE at 0 dBm | `vout` at 0 dBm | PCE at -10 dBm | `vout` at -10 dBm | CPU a cycle |
|---|---|---|---|---|---|---|
| extracted | 16 | 65.52 % | 2.5596 V | 35.30 % | 1.8788 V | 89 to 91 ms |
| `schematic_one`, before the change | 4 | 60.10 % | 2.4515 V | 8.45 % | 0.9190 V | 18 to 22 ms |
| `schematic_two`, after the change | 8 | 60.93 % | 2.4685 V | 8.99 % | 0.9481 V | 31 to 33 ms |
| `schematic_single` | 16 | 62.82 % | 2.5064 V | 12.08 % | 1.0989 V | 54 to 55 ms |
| `schematic_layout` | 16 | 61.93 % | 2.4887 V | 10.13 % | 1.0065 V | 52 to 54 ms |
| `wired_one` | 4 | 64.99 % | 2.5493 V | 34.68 % | 1.8622 V | 52 to 56 ms |
| `wired_two` | 8 | 65.34 % | 2.5561 V | 35.10 % | 1.8734 V | 62 to 64 ms |
| `wired_single` | 16 | 65.44 % | 2.5581 V | 34.74 % | 1.8640 V | 84 to 88 ms |
| `wired_layout` | 16 | 65.52 % | 2.5596 V | 35.30 % | 1.8788 V | 82 to 85 ms |

The `wired_layout` netlist reads the extracted cell to the last digit, which confirms that the study puts the layout's devices back as the extraction wrote them. The schematic of the first cut moves from 60.10 to 60.93 % at 0 dBm and from 0.919 to 0.948 V at -10 dBm with the change, behind the extracted match. The CPU times were read on eight cores with every core busy, and a cycle of the extracted cell cost 91 ms there against 67 to 69 ms in a signoff run on a quiet machine (note "CI time table").

## Unbiased start

The reference is powered from `vout` and is designed to start from `vout` = 1.0 V, so the core must reach 1.0 V with its gate bias off (`vbn` on `gnd`, `vbp` on `vout`) at -10 dBm into 100 kOhm at every corner. The search will hold this as a constraint, and the unbiased start will run on the schematics before the bias cells are laid out.

The first cut meets it with margin behind an ideal match sized at tt. The unbiased schematic settles at 2.31 V at tt and 2.41 V at ss_cold, with a differential input impedance of 643 - j4727 Ohm at tt (`make study`, note "Unbiased start of rfdc_rect at -10 dBm"). The rf bench repeats the case on the extracted cell (Benches, Unbiased start). The other three corners are not simulated yet.

The gate capacitances are taken at 900 MHz and tt with the gate at 0 V and at 1 V of drive, drain and source grounded.

## Bench bias

Until `rfdc_gate` exists, the rf and psrr benches supply `vbn` and `vbp`. Each level is an ideal source behind a resistor equal to the small-signal resistance of the diode-connected replica that will drive it, n Vt / I at the planned 150 nA. The slope factor n is fitted from the kit models at each corner on a diode-connected device of W/L = 10 um / 1 um, as the least-squares slope of ln(Id) against Vgs from 0.1 to 1 nA a square (`make replica`, `benches/replica_fit.py`, written to `benches/replica.toml`).

| Corner | n NMOS | n PMOS | Vt (mV) | R NMOS (kOhm) | R PMOS (kOhm) |
|---|---|---|---|---|---|
| tt | 1.336 | 1.538 | 25.86 | 230.4 | 265.3 |
| ss_cold | 1.308 | 1.512 | 20.09 | 175.2 | 202.5 |
| ff_hot | 1.375 | 1.572 | 30.86 | 282.9 | 323.5 |
| sf_hot | 1.383 | 1.580 | 30.86 | 284.6 | 325.1 |
| fs_cold | 1.298 | 1.505 | 20.09 | 173.8 | 201.5 |

At tt a diode-connected sg13_hv_nmos of W/L = 200 um / 1 um carrying 150 nA shows 229.8 kOhm in an AC run, against 230.4 kOhm from the table (`tests/test_replica.py`). The resistance n Vt / I holds only while the replica stays in weak inversion, about 1 nA a square or W/L of 150 and more at 150 nA. A narrow, long replica near threshold has a slope 1.3 to 1.7 times steeper and a resistance that much higher.

Both levels are 0.4 V: the NMOS gates rest 0.4 V above `gnd` and the PMOS gates 0.4 V below `vout`. A replica in weak inversion, the only kind whose resistance the bench models, gives about that level at tt. A diode-connected device of W/L = 200 at 150 nA sits at 0.426 V (NMOS) and 0.458 V (PMOS) at tt, 0.565 V and 0.627 V at ss_cold, and 0.286 V and 0.293 V at ff_hot (`make bias-study`, `benches/study/replica_levels.sp`). The bench holds 0.4 V at every corner. The levels that track the corners come with `rfdc_gate`.

On this first cut the bias trades conversion for stress. Cy of 0.5 pF already couples nearly the whole input swing to the gates, so every step of bias adds reverse conduction and lowers PCE and `vout`, while it lowers the largest terminal voltage. The sweep below ran on the extracted cell at tt behind the match of `benches/match.toml` (`make bias-study`).

| Bias level | PCE at 0 dBm, 10 kOhm | Largest terminal voltage at 0 dBm | `vout` at -10 dBm, 100 kOhm |
|---|---|---|---|
| 0 V | 72.7 % | 4.77 V | 2.116 V |
| 0.2 V | 70.1 % | 4.47 V | 2.064 V |
| 0.3 V | 68.0 % | 4.30 V | 1.990 V |
| 0.4 V | 65.5 % | 4.12 V | 1.876 V |
| 0.5 V | 62.4 % | 3.93 V | 1.725 V |

No level brings every terminal within 3.3 V on this cut, so vterm_0dbm waits for the search, which trades Cy, the widths and the bias.

## Benches

Both benches hold the extracted `rfdc_rect` under signoff and the xschem netlist or the extracted netlist while designing. signoff knows them as `rf_rect` and `psrr_rect`, because the locked rows name benches `rf` and `psrr` on `rfdc_top`, and a bench on `rfdc_rect` cannot measure them.

The bias sweep above, the time-step table and the unbiased runs below were made on the first cut as the generator of the earlier floor plan drew it, in which the NMOS and PMOS rows shared their columns. The figures of the signoff run (Figures on the extracted cell) and the match are from the present floor plan, on which the binding figures moved by under 0.1 points and 0.2 %.

### rf bench

`python -m micawave.bench rf` builds `benches/rf_rect.sp` around the signoff header and netlist, or around `ngspice.corner_lines` and a netlist given with `--netlist`. The 50 Ohm source of open-circuit amplitude sqrt(8 R P) drives the inputs through the ideal centre-tapped balun (two sources of V/2 in antiphase with 25 Ohm each) and the bench match. The storage capacitor of 5 pF and the load sit on `vout`. The run settles under the steady-state check from the accelerated start and prints its figures from the window that the check accepted. A run that does not settle exits with an error and prints no figure.

| Figure | Definition |
|---|---|
| `pce_pct` | The DC power in the load, the square of the mean of `vout` over the load resistance, over the available power |
| `vout_v` | Mean of `vout` over the window |
| `ripple_pct` | Largest peak-to-peak of `vout` in any one cycle of the window, over the mean |
| `vterm_max_v` | Largest magnitude of any gate-source, gate-drain, drain-source or bulk junction voltage of Mn1, Mn2, Mp1 and Mp2 in the window |
| `zin_re_ohm`, `zin_im_ohm` | Fundamental of `rfp` - `rfn` over the fundamental of the differential input current |
| `cycles` | Every cycle simulated, the start windows included |
| `cpu_s` | ngspice CPU time of all runs of the bench |

The time step is T/200, the largest of T/200, T/100 and T/55 whose figures agree with T/400 within 0.1 %, the ripple within 1 % of its value, at tt and ss_cold, at 0 dBm into 10 kOhm and at -10 dBm into 100 kOhm, whose final run the check accepts, and whose slope noise on a 100-cycle window stays under half its limit (`make time-step`, `benches/time_step.py`). Each point settles once at T/400, and its accepted final run is repeated at every other step from the same start values, so that two runs differ by the step alone. The table gives the CPU time of that 200-cycle final run, the largest error of a figure other than the ripple, the error of the ripple, and the slope noise as a share of the drift bound.

| Point | Step | CPU | Largest error | Ripple error | Slope noise |
|---|---|---|---|---|---|
| tt, 0 dBm | T/200 | 16.2 s | 0.013 % (`zin_im_ohm`) | 0.06 % | 3.7e-3 |
| tt, 0 dBm | T/100 | 9.8 s | 0.045 % (`zin_re_ohm`) | 0.45 % | 3.8e-3 |
| tt, 0 dBm | T/55 | 6.1 s | 0.055 % (`zin_re_ohm`) | 0.87 % | 3.8e-3 |
| tt, -10 dBm | T/200 | 17.1 s | 0.012 % (`zin_re_ohm`) | 0.07 % | 1.6e-2 |
| tt, -10 dBm | T/100 | 8.6 s | 0.024 % (`zin_im_ohm`) | 0.39 % | 1.5e-2 |
| tt, -10 dBm | T/55 | 6.5 s | 0.067 % (`zin_im_ohm`) | 1.24 % | 1.4e-2 |
| ss_cold, 0 dBm | T/200 | 15.9 s | 0.013 % (`zin_im_ohm`) | 0.10 % | 4.6e-3 |
| ss_cold, 0 dBm | T/100 | 8.0 s | 0.061 % (`zin_re_ohm`) | 0.35 % | 4.8e-3 |
| ss_cold, 0 dBm | T/55 | 5.0 s | 0.090 % (`zin_re_ohm`) | 1.13 % | 4.9e-3 |
| ss_cold, -10 dBm | T/200 | 17.5 s | 0.046 % (`zin_re_ohm`) | 0.02 % | 1.6e-2 |
| ss_cold, -10 dBm | T/100 | 11.4 s | 0.134 % (`zin_re_ohm`) | 0.09 % | 2.0e-2 |
| ss_cold, -10 dBm | T/55 | 4.7 s | 0.276 % (`pce_pct`) | 0.10 % | 2.9e-2 |

T/100 passes at tt and at 0 dBm, but at ss_cold and -10 dBm its input impedance is off by 0.13 % and its final run is refused where the T/400 run from the same values is accepted. T/55 misses the ripple at three of the four points. The slope noise stays far under its limit of 5e-2 at every step, so the noise does not set the step. T/400 takes 45 to 46 s for 280 cycles.

### Bench match

`micawave match` sizes a lossless L-section for every operating point of the rf rows, from the settled input impedance of the extracted cell at tt. It starts from the test match of 48.3 nH and 272.8 fF, settles, synthesises the section again from the input impedance, and stops once no element moves by 0.5 % or more, within six rounds. The series inductor is split between the two legs and the shunt capacitor is placed across the cell, so the source sees 50 Ohm at the fundamental. `make match` writes `benches/match.toml`, whose first line names that command.

| Point | Input impedance (Ohm) | L each leg | C across | Loaded Q |
|---|---|---|---|---|
| 0 dBm, 10 kOhm | 966.5 - j2163.8 | 47.46 nH | 258.5 fF | 10.7 |
| -10 dBm, 100 kOhm | 331.0 - j2866.3 | 99.06 nH | 96.6 fF | 22.4 |
| +3 dBm, 10 kOhm | 904.9 - j2015.4 | 45.70 nH | 265.9 fF | 10.3 |
| +3 dBm, 100 kOhm | 407.9 - j2147.3 | 67.52 nH | 151.1 fF | 15.3 |

The section at -10 dBm needs 198 nH in series in all, over the 100 nH at which the plan turns to a pi-section. That section and the passivity check come with the match step. The wiring of the extracted cell moves the input impedance far from the schematic's. At 0 dBm the schematic reads 1580 - j2616 Ohm behind the same match (`tests/test_steady_run.py`), so a match sized on the schematic would miss the extracted cell, and the match at -10 dBm, with a Q of 22, is the most sensitive to it.

### psrr bench

`python -m micawave.bench psrr` runs a small-signal AC analysis of `rfdc_rect` with the RF sources off. `vout` is held at 1.2, 2.0 or 3.3 V with 1 V of AC, the inputs see the balun resistors through the match of the 0 dBm point, and the gates are biased as on the rf bench. It prints `psrr_10k_db` and `psrr_1m_db`, the worse of the NMOS gates against `gnd` and the PMOS gates against `vout`, and the figures of each gate type and the ripple share s at the inputs beside them.

The balun holds `rfp` and `rfn` at ground at 10 kHz, so s is about 1e-6 on this bench instead of the 0.2 to 0.4 the plan takes. The NMOS gates then hardly move, and the PMOS gates see 1 - s, nearly all of the ripple, against `vout`. Both gates of a type return through one replica resistance, which their common mode sees twice, so the DC path of a gate is Rg + 2 R_replica. At ss_cold the hand bound of the PMOS gate is (1 - s) w Cy (Rg + 2 R_replica) = 2 pi x 10 kHz x 0.549 pF x (320.6 + 2 x 202.5) kOhm = 0.0250, which is 32.0 dB, against 0.005 (40 dB). The NMOS bound is s w Cy (Rg + 2 R_replica), about 2e-8.

The table gives the figures of the extracted cell from the `signoff run signoff/rfdc.toml` of this change (rows `rect_psrr_10k` and `rect_psrr_1m`, the runs under `build/signoff/rfdc/spec/psrr_rect/`). `vout` at 1.2, 2.0 and 3.3 V changes them by under 0.03 dB, so each corner gives its range.

| Corner | `psrr_10k_db` (PMOS) | NMOS at 10 kHz | `psrr_1m_db` (PMOS) | NMOS at 1 MHz | Share s at 10 kHz |
|---|---|---|---|---|---|
| tt | 32.22 to 32.23 | 93.5 to 94.7 dB | 0.84 | 69.6 to 71.2 dB | 1.1e-6 |
| ss_cold | 31.73 | 120.9 to 121.4 dB | 0.75 | 86.9 to 87.4 dB | 8.8e-7 |
| ff_hot | 32.66 to 32.68 | 76.3 to 76.5 dB | 0.98 to 0.99 | 40.1 to 41.2 dB | 2.7e-6 to 2.9e-6 |

At ss_cold the bench reads 31.73 dB against the hand bound of 32.0 dB. The 0.27 dB between them is the wiring capacitance of the extracted gates, and on the schematic the bench reads 31.90 dB. Both rows are stretch rows of our own while the first cut misses them, and both stand in `signoff/pending` as misses.

The first cut therefore misses psrr_10k by about 8 dB. A fix needs the PMOS path below 145 kOhm at ss_cold for Cy of 0.549 pF, which the replica alone exceeds. In the block the filter capacitor of `rfdc_gate` returns to `vout` and shorts the replica at 10 kHz, which leaves Rg, and Rg x Cy must then stay below 80 ns at ss_cold, less than half of the 176 ns of the first cut. At 1 MHz 1/(w Cy) is below the gate path, so the PMOS gate follows the grounded input and psrr_1m reads about 1 dB, which no size of Rg mends.

### Figures on the extracted cell

`signoff run signoff/rfdc.toml` measures the rows of our own on the extracted `rfdc_rect` (the run of this change, `build/signoff/rfdc/spec/values.csv`). Each rf run settled under the check, in 280 or 480 cycles (note "CI time table").

| Row | tt | ss_cold | ff_hot | sf_hot | fs_cold | Limit |
|---|---|---|---|---|---|---|
| `rect_pce_0dbm` | 65.51 % | 67.56 % | 62.87 % | | | at least 45 % |
| `rect_vout_m10dbm` | 1.879 V | 1.989 V | 1.721 V | | | at least 1.0 V |
| `rect_ripple_0dbm` (stretch) | 1.034 % | 1.003 % | 1.077 % | | | at most 2 % |
| `vterm_0dbm` (stretch) | 4.12 V | 4.18 V | 4.04 V | 4.16 V | 4.06 V | at most 3.3 V |
| `rect_vterm_3dbm` at 10 kOhm (stretch) | 5.72 V | 5.80 V | 5.63 V | | | at most 3.3 V |
| `rect_vterm_3dbm` at 100 kOhm (stretch) | 8.64 V | 8.79 V | 8.46 V | | | at most 3.3 V |
| `rect_psrr_10k` (stretch) | 32.22 dB | 31.73 dB | 32.66 to 32.68 dB | | | at least 40 dB |
| `rect_psrr_1m` (stretch) | 0.84 dB | 0.75 dB | 0.98 to 0.99 dB | | | at least 30 dB |

Both binding figures hold with wide margin at all three corners. The largest terminal voltage at 0 dBm lies between the gate and the drain of an off device, 4.0 to 4.2 V at every corner, beside 5.6 to 5.8 V at +3 dBm into 10 kOhm and 8.5 to 8.8 V into 100 kOhm, where `vout` reaches 5.3 to 5.5 V. vterm_0dbm is therefore entered as a stretch row and listed as a miss, and so are rect_psrr_10k and rect_psrr_1m. The +3 dBm stress needs the shunt limiter that the plan leaves to a later study.

The first cut was drawn again by the generator of the new floor plan, which moves every bus and the capacitor arrays, so `make match` sized the match again on its extracted cell. The input impedance moved from 965.2 - j2161.7 to 934.6 - j2135.3 Ohm at 0 dBm and from 331.1 - j2867.0 to 315.4 - j2804.0 Ohm at -10 dBm, and the figures above moved by under 0.1 points and 0.2 %.

### Unbiased start

`make unbiased` (`benches/study/unbiased_rf.py`) runs the rf bench on the extracted cell at -10 dBm into 100 kOhm with both bias levels at 0 V behind the replica resistances, so the NMOS gates rest at `gnd` and the PMOS gates at `vout`, behind the match of `benches/match.toml`.

| Corner | `vout` unbiased | PCE | Cycles |
|---|---|---|---|
| tt | 2.116 V | 44.8 % | 1480 |
| ss_cold | 2.036 V | 41.4 % | 3080 |

Both lie far above the 1.1 V that the start voltage of 1.0 V with 10 % margin asks for. On this cut the unbiased core even settles above the biased one (1.876 V at tt), because Cy of 0.5 pF couples nearly the full swing to the gates and the bias only adds reverse conduction. A zero-current replica has no finite small-signal resistance, so the real unbiased gates float higher than the bench's replica resistance lets them. The ss_cold run was accepted only on its third doubling.

## Slow nodes

The storage capacitor with its load and the gate networks are the slow modes of the cell on an rf bench. The storage capacitor belongs to the bench, so the steady-state check takes its time constant from the bench's own capacitor and load. The gate modes are given below per corner, in RF cycles at 900 MHz, and the check reads this table. Rg with Cy is the differential mode of a pair of gates. On the rf bench both gates of one type return through one replica resistance (Bench bias), which their common mode sees twice, so that mode is (Rg + 2 R_replica) times Cy and the gate capacitance with 1 V of drive. The bench bounds `vout` and the gate means by the longest of these modes and its own storage mode.

| Mode | Nodes | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| Rg with Cy | `gn1`, `gn2`, `gp1`, `gp2` | 99.2 | 158.5 | 58.6 | 86.7 | 115.4 |
| NMOS gates with the bench replica | `gn1`, `gn2` | 320.1 | 344.7 | 302.6 | 357.5 | 284.3 |
| PMOS gates with the bench replica | `gp1`, `gp2` | 366.1 | 385.0 | 351.8 | 411.5 | 321.2 |

`make slow-nodes` (`benches/slow_nodes.py` running `benches/slow_nodes.sp` at every corner) prints the figures of this note, but for the unbiased start. At tt it gives `tt_rg_ohm = 220511`, `tt_cunit_f = 4.99772e-13` and `tt_rg_cy_cycles = 99.1846`, and the gate capacitances `tt_cgate_p_off_f = 2.05553e-14`, `tt_cgate_p_on_f = 4.19072e-14`, `tt_cgate_n_off_f = 1.1246e-14` and `tt_cgate_n_on_f = 2.22594e-14`. The product 220.5 kOhm x 0.500 pF = 110 ns agrees with the printed `tt_rg_cy_s`. At ss_cold Rg is 320.6 kOhm and a Cy unit 0.549 pF (`ss_cold_rg_ohm = 320620`, `ss_cold_cunit_f = 5.4933e-13`), so the product is 1.60 times its tt value. The replica rows are printed as `tt_rg_replica_n_cy_cycles = 320.125` and `tt_rg_replica_p_cy_cycles = 366.147`, from the replica resistances of `benches/replica.toml`. At tt, (220.5 kOhm + 2 x 230.4 kOhm) x (0.500 pF + 22.3 fF) x 900 MHz = 320 cycles. The bias filters join the table when `rfdc_gate` exists.

## Layout

![rfdc_rect layout](rfdc_rect.png)

The generator `layout/rfdc_rect.py` draws the cell with the SG13_dev PCells nmosHV, pmosHV, rhigh, cmim, ptap1 and ntap1, through the drawing helpers of `layout/drawing.py`. It reads every size from `build/netlist/rfdc_rect.spice` through `layout/rfdc_rect_sizes.py`, which refuses a netlist whose instances or wiring the floor plan does not draw and stops with a clear error on a missing or garbled netlist. The generator itself refuses a size past a limit of the floor plan, with a message that names the size and the limit, and then writes no GDS.

- The centre column holds, from the bottom, the `vbn` rail with the NMOS gate resistors, the substrate tap row (`gnd`), the NMOS row, a channel of eight Metal4 buses, the PMOS row, the n-well tap row (`vout`) and the PMOS gate resistors with the `vbp` rail.
- Each device is split into units of two fingers. Each row has its own unit count and its own pitch, the active of its unit plus 1.44 um, and is centred on the axis. The units of a pair alternate A B A B, A being the device on the `rfp` side.
- The channel holds, from the NMOS row up, `gn1`, `gn2`, the `xp` and `xn` buses of the NMOS, the `xn` and `xp` buses of the PMOS, `gp2` and `gp1`. The drain of every unit reaches the drain bus of its own row on a Metal3 strip, so the two rows need not share columns. The gate of each unit is strapped in poly toward the channel and rises on Metal3 from the end of its bar away from the axis.
- The buses leave the channel on the side of the capacitors they feed and end on Metal4 trunks, which stand 3 um outside the wider row or farther out where the gate resistors need the room. Both `xp` buses join on the `rfp` trunk and both `xn` buses on the `rfn` trunk.
- Each input has its own capacitor array outside its trunk, the `rfp` array on the left. It stacks Cyn, Cx and Cyp upward, each as a block of its own square in rows of two columns, with the middle row of Cx on the centre of the channel. Bottom plates are the input and are joined on Metal5, top plates on TopMetal1, along the centre lines across every gap. Each capacitor leaves its inner column on TopMetal1 to an island stacked down to Metal4 and on to its trunk.
- Each Rg is the fewest odd count of straight rhigh segments of at most 20 um in series on Metal1 jumpers, five of 13.6 um at the first cut. The lengths of the segments differ by one 5 nm step at most, so any length on the grid splits evenly, and LVS adds up the lengths of rhigh in series.
- A row whose fingers are wider than 15 um gets a second tap row on its channel side, because LU.a and LU.b allow 20 um from any part of an active to its tie.
- Every PCell left of the axis is placed mirrored, so the device layers are exact mirror images whatever a PCell draws inside.
- `xp`, `xn`, the gates, `rfp` and `rfn` run on Metal3 and above outside the device rows. Inside a row the drains and gates come up through Metal1 and Metal2 via stacks.

The floor plan holds these sizes:

| Size | Range |
|---|---|
| Units of each device | 1 to 32, for NMOS and PMOS alike |
| Finger width | 0.3 to 20 um on the 10 nm grid |
| Channel length | any length the PCell draws |
| Cx | 1 to 8 squares |
| Cyn, Cyp | 1 to 4 squares each |
| Side of a square | 1.145 to 60 um, its own for Cx, Cyn and Cyp |
| Rg | 2 to 500 um |

The least side is 1.145 um, not the kit's 1.14 um, because a square of 1.14 um holds 1.2996 um2 of MIM and the kit's DRC fails it under MIM.f (1.30 um2). The search holds its sides to 1.15 um and up on its 10 nm grid.

The cell is mirror-symmetric about the vertical axis between `rfp` and `rfn` but for the channel. Because the A and B units alternate, every drain and gate meets its bus at a unit whose mirror image is wired to the other bus of the pair. `make symmetry` (`layout/symmetry.py`) compares the layout with its mirror image. Every device layer, Metal1, Metal2, Via1 and Via2 match exactly, and on the first cut the differences lie on three routing layers alone:

| Layer | Area that differs from the mirror (um2) |
|---|---|
| Metal3 | 5.76 |
| Via3 | 1.16 |
| Metal4 | 49.34 |

The Via3 figure is the 16 cuts of the 8 units, each seen at its own place and at its mirror, 32 x 0.19 x 0.19 um. The PCell text of the ntap1 well is removed from its static copy, because Magic would otherwise name the `vout` net `well`.

Every port is labelled on metal in the top cell: `rfp` and `rfn` on Metal5, `gnd`, `vout`, `vbn` and `vbp` on Metal1.

| Design | Cell size (`make layout`) | `rfdc_rect.area_um2` |
|---|---|---|
| First cut | 110.56 x 86.60 um | 9574.5 |
| Accepted design of `benches/search.toml` | 234.04 x 55.34 um | 12953 |
| Largest of the search space (32 units of each type, Cx 4 x 26 um, Cy 18.2 um, Rg 370 um) | 345.76 x 102.20 um | 35337 |

The areas come from `signoff run signoff/rfdc.toml --only drc,lvs,pex`, which passes on all three. The picture is drawn by `make picture` (`layout/render.py` under `klayout -zz`) from the GDS of the first cut that `make layout` writes.

## Sign-off

`signoff run signoff/rfdc.toml` runs the kit's DRC, LVS with Magic and netgen and extraction on `rfdc_rect`, the planted faults, and the rf and psrr benches on the extracted cell for the rows of our own (Benches, Figures on the extracted cell). DRC, LVS and extraction pass. The binding rows belong to `rfdc_top` or `rfdc_bias`, so they stay open in `signoff/pending`, each with what the benches measured on `rfdc_rect`.

| Fault | Patch | Caught by |
|---|---|---|
| `vout_shorted_to_rfp` | a Metal5 strap from the `vout` tap row to the `rfp` bottom plates | lvs |
| `spacing_cut` | the channel buses at 0.75 um pitch, 0.15 um apart, under M4.b | drc |
