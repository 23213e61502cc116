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

The sizes are a hand first cut. The Optuna search will replace them through `micawave apply`, and the schematic stays the one source of sizes because the layout generator reads them from the netlist that xschem writes.

| Device | Value | Reason |
|---|---|---|
| Mn1, Mn2 (sg13_hv_nmos) | W = 10 um, L = 0.45 um, 4 fingers | Shortest 3.3 V channel, for the least series resistance per unit of gate capacitance |
| Mp1, Mp2 (sg13_hv_pmos) | W = 20 um, L = 0.45 um, 4 fingers | Twice the NMOS width for about the same on-conductance at the lower hole mobility, so both half cycles see a similar path. The PMOS could take 0.40 um, but one length keeps the pairs alike. |
| Cxp, Cxn (cap_cmim) | 4 units of 18.2 x 18.2 um, 2.0 pF | 88 Ohm at 900 MHz, under 4 % of the 4.7 kOhm differential input reactance of the cell at -10 dBm |
| Cyn1, Cyn2, Cyp1, Cyp2 (cap_cmim) | 18.2 x 18.2 um, 0.50 pF | 12 to 24 times the gate capacitance of the PMOS (21 to 42 fF) and 22 to 44 times that of the NMOS (11 to 22 fF), so over 90 % of the input swing reaches the gate |
| Rgn1, Rgn2, Rgp1, Rgp2 (rhigh) | w = 0.5 um, l = 68 um, 220 kOhm at tt | The low end of the 200 kOhm to 1 MOhm range, for the PSRR trade-off below |

Rg sets two things that pull apart. With RF off, `rfp` and `rfn` carry 0.2 to 0.4 of any ripple on `vout`, and each gate picks it up through Cy. For 40 dB at 10 kHz the ripple share times w Cy times the impedance of the gate's DC path must stay at or below 0.005. With Cy = 0.5 pF and a share of 0.4 that bounds the path at 400 kOhm, and about 240 kOhm of it will be the diode-connected replica of `rfdc_gate` (n Vt / I with n = 1.4 at 150 nA). Rg should therefore be small. Rg also dissipates the RF gate swing, Vg^2 / (2 Rg) per gate, which is 2.3 uW at a 1 V gate amplitude and 220 kOhm, a loss that counts at -10 dBm. We take 220 kOhm, which lies about 15 % over the 400 kOhm path bound at the worst share of 0.4 and within it at 0.3. The psrr bench and the PSRR constraint of the search will settle the value.

Cx and Cy use one square unit, so the two arrays are regular and every capacitor sees the same edge.

## Unbiased start

The reference is powered from `vout` and is designed to start from `vout` = 1.0 V, so the core must reach 1.0 V with its gate bias off (`vbn` on `gnd`, `vbp` on `vout`) at -10 dBm into 100 kOhm at every corner. The search will hold this as a constraint, and the unbiased start will run on the schematics before the bias cells are laid out.

The first cut meets it with margin behind an ideal match sized at tt. The unbiased core settles at 2.31 V at tt and 2.41 V at ss_cold, with a differential input impedance of 643 - j4727 Ohm at tt (`make study`, note "Unbiased start of rfdc_rect at -10 dBm"). The other three corners and a match with finite Q are not simulated yet.

The gate capacitances are taken at 900 MHz and tt with the gate at 0 V and at 1 V of drive, drain and source grounded.

## Slow nodes

The storage capacitor with its load and Rg with Cy are the slow modes of the cell on an rf bench. The storage capacitor belongs to the bench, so the steady-state check takes its time constant from the bench's own capacitor and load. Rg with Cy is given below per corner, in RF cycles at 900 MHz, and the check reads this table.

| Mode | Nodes | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| Rg with Cy | `gn1`, `gn2`, `gp1`, `gp2` | 99.2 | 158.5 | 58.6 | 86.7 | 115.4 |

`make firstcut` (`benches/first_cut.py` running `benches/first_cut.sp` at every corner) prints the figures of this note, but for the unbiased start. At tt it gives `tt_rg_ohm = 220511`, `tt_cunit_f = 4.99772e-13` and `tt_rg_cy_cycles = 99.1846`, and the gate capacitances `tt_cgate_p_off_f = 2.05553e-14`, `tt_cgate_p_on_f = 4.19072e-14`, `tt_cgate_n_off_f = 1.1246e-14` and `tt_cgate_n_on_f = 2.22594e-14`. The product 220.5 kOhm x 0.500 pF = 110 ns agrees with the printed `tt_rg_cy_s`. At ss_cold Rg is 320.6 kOhm and a Cy unit 0.549 pF (`ss_cold_rg_ohm = 320620`, `ss_cold_cunit_f = 5.4933e-13`), so the product is 1.60 times its tt value. The bias filters join the table when `rfdc_gate` exists.

## Layout

![rfdc_rect layout](rfdc_rect.png)

The generator `layout/rfdc_rect.py` draws the cell with the SG13_dev PCells nmosHV, pmosHV, rhigh, cmim, ptap1 and ntap1. It reads every size from `build/netlist/rfdc_rect.spice` through `layout/rfdc_rect_sizes.py`, which also refuses a netlist whose instances, wiring or sizes the floor plan does not draw, and stops with a clear error on a missing or garbled netlist.

- The centre column holds, from the bottom, the `vbn` rail with the NMOS gate resistors, the substrate tap row (`gnd`), the NMOS row, a channel of six Metal4 buses, the PMOS row, the n-well tap row (`vout`) and the PMOS gate resistors with the `vbp` rail.
- Each device is split into units of two fingers. The units of a pair alternate A B A B along the row, and each NMOS unit sits in the same column as the PMOS unit of the same side, so one Metal3 strip joins their drains.
- The gate of each unit is strapped in poly toward the channel and rises on Metal3 from the end away from the axis to its bus. The drains and gates reach their buses through Via3, and the buses leave the channel on the side of the capacitors they feed.
- The two capacitor arrays stand outside the centre column, the `rfp` array on the left and the `rfn` array on the right. Each holds the four Cx units of its side and the two Cy units driven from its input. All bottom plates on one side are the input, joined on Metal5 across the gaps. Each top plate leaves on TopMetal1 to a via stack down to its Metal4 bus or trunk.
- Each Rg is drawn as an odd number of straight segments in series on Metal1 jumpers, five of 13.6 um at the present size. The generator takes the fewest segments of at most 20 um that fit between the gate trunk and the axis, and longer segments once the resistor outgrows that. LVS merges series rhigh by adding their lengths.
- The unit pitch and the gate straps follow the active and the fingers of the PCell as drawn, so another channel length or finger width needs no change to the generator.
- `xp`, `xn`, the gates, `rfp` and `rfn` run on Metal3 and above outside the device rows. Inside a row the drains and gates come up through Metal1 and Metal2 via stacks.

The cell is mirror-symmetric about the vertical axis between `rfp` and `rfn` but for the crossover of the channel buses. Because the A and B units alternate, `xp` and `xn` must cross the axis, so their buses lie at two heights, 1.2 um apart, as do the gate buses, and the risers and the drain straps to the capacitor arrays follow those heights. `make symmetry` (`layout/symmetry.py`) compares the layout with its mirror image. Every device layer, Metal1, Metal2, Via1 and Via2 match exactly, and the differences lie on the routing layers alone:

| Layer | Area that differs from the mirror (um2) |
|---|---|
| Metal3 | 2.88 |
| Via3 | 0.87 |
| Metal4 | 36.51 |
| Via4 | 0.14 |
| Metal5 | 2.69 |
| TopVia1 | 0.71 |
| TopMetal1 | 18.72 |

The Via3 figure is the 12 cuts of the channel, each seen at its own place and at its mirror, 24 x 0.19 x 0.19 um. The PCell text of the ntap1 well is removed from its static copy, because Magic would otherwise name the `vout` net `well`.

Every port is labelled on metal in the top cell: `rfp` and `rfn` on Metal5, `gnd`, `vout`, `vbn` and `vbp` on Metal1.

| Figure | Value | Run |
|---|---|---|
| Cell size | 110.56 x 64.20 um | `make layout` |
| `rfdc_rect.area_um2` | 7098 | `signoff run signoff/rfdc.toml` |
| `rfdc_rect.wiring_fF` | 169.5 | `signoff run signoff/rfdc.toml` |

The picture is drawn by `make picture` (`layout/render.py` under `klayout -zz`) from the generated GDS.

## Sign-off

`signoff run signoff/rfdc.toml` runs the kit's DRC, LVS with Magic and netgen and extraction on `rfdc_rect`, and the two planted layout faults. DRC, LVS and extraction pass. No specification row is measured on this cell, because every binding row belongs to `rfdc_top` or `rfdc_bias`, and those rows stay open in `signoff/pending`.

| Fault | Patch | Caught by |
|---|---|---|
| `vout_shorted_to_rfp` | a Metal5 strap from the `vout` tap row to the `rfp` bottom plates | lvs |
| `spacing_cut` | the channel buses at 0.75 um pitch, 0.15 um apart, under M4.b | drc |
