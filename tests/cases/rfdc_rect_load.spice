* Stand-in for rfdc_rect: 1626 Ohm in series with 66.2 fF across the inputs, and every inner net
* of the cell held by 1 MOhm, so that the rf bench drives a known load.
.subckt rfdc_rect rfp rfn vout gnd vbn vbp
Rin rfp mid 1626
Cin mid rfn 66.2e-15
Rxp xp gnd 1meg
Rxn xn gnd 1meg
Rgn1 gn1 vbn 1meg
Rgn2 gn2 vbn 1meg
Rgp1 gp1 vbp 1meg
Rgp2 gp2 vbp 1meg
.ends
