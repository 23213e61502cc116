* Test input: the first-cut rfdc_rect with each PMOS as 33 units of two 5 um fingers, one unit past the floor plan,
* its devices typed out by micawave.search.retype_devices from tests/cases/rfdc_rect.spice
.subckt rfdc_rect rfp rfn vout gnd vbn vbp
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
XMp1_3 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_4 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_5 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_6 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_7 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_8 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_9 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_10 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_11 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_12 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_13 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_14 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_15 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_16 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_17 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_18 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_19 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_20 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_21 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_22 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_23 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_24 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_25 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_26 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_27 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_28 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_29 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_30 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_31 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_32 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp1_33 xp gp1 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_1 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_2 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_3 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_4 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_5 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_6 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_7 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_8 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_9 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_10 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_11 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_12 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_13 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_14 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_15 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_16 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_17 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_18 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_19 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_20 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_21 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_22 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_23 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_24 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_25 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_26 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_27 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_28 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_29 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_30 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_31 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_32 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMp2_33 xn gp2 vout vout sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XMn1_1 xp gn1 gnd gnd sg13_hv_nmos w=5u l=0.45u ng=2 m=1
XMn1_2 xp gn1 gnd gnd sg13_hv_nmos w=5u l=0.45u ng=2 m=1
XMn2_1 xn gn2 gnd gnd sg13_hv_nmos w=5u l=0.45u ng=2 m=1
XMn2_2 xn gn2 gnd gnd sg13_hv_nmos w=5u l=0.45u ng=2 m=1
.ends
