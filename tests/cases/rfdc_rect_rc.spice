* Stand-in for rfdc_rect of resistors and capacitors, whose gate ripple is worked out by hand
.subckt rfdc_rect rfp rfn vout gnd vbn vbp
Rtp vout xp 50
Rbp xp rfp 25
Rtn vout xn 50
Rbn xn rfn 25
Cyn1 gn1 rfn 1p
Cyn2 gn2 rfp 1p
Cyp1 gp1 rfn 1p
Cyp2 gp2 rfp 1p
Rgn1 gn1 vbn 100k
Rgn2 gn2 vbn 100k
Rgp1 gp1 vbp 100k
Rgp2 gp2 vbp 100k
.ends
