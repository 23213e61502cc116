* rfdc_rect netlist from xschem with XMn2_2 on a model the generator does not draw
.subckt rfdc_rect rfp rfn vout gnd vbn vbp
*.PININFO rfp:B rfn:B vout:B gnd:B vbn:I vbp:I
XCxp xp rfp cap_cmim w=18.2e-6 l=18.2e-6 m=4
XCxn xn rfn cap_cmim w=18.2e-6 l=18.2e-6 m=4
XCyp1 gp1 rfn cap_cmim w=18.2e-6 l=18.2e-6 m=1
XCyn1 gn1 rfn cap_cmim w=18.2e-6 l=18.2e-6 m=1
XCyp2 gp2 rfp cap_cmim w=18.2e-6 l=18.2e-6 m=1
XCyn2 gn2 rfp cap_cmim w=18.2e-6 l=18.2e-6 m=1
XRgp1 vbp gp1 gnd rhigh w=0.5e-6 l=68e-6 m=1 b=0
XRgp2 vbp gp2 gnd rhigh w=0.5e-6 l=68e-6 m=1 b=0
XRgn1 gn1 vbn gnd rhigh w=0.5e-6 l=68e-6 m=1 b=0
XRgn2 gn2 vbn gnd rhigh w=0.5e-6 l=68e-6 m=1 b=0
XMp1_1 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_2 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_1 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_2 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMn1_1 xp gn1 gnd gnd sg13_hv_nmos w=5u l=0.45u ng=2 m=1
XMn1_2 xp gn1 gnd gnd sg13_hv_nmos w=5u l=0.45u ng=2 m=1
XMn2_1 xn gn2 gnd gnd sg13_hv_nmos w=5u l=0.45u ng=2 m=1
XMn2_2 xn gn2 gnd gnd nokit_nmos w=5u l=0.45u ng=2 m=1
.ends
