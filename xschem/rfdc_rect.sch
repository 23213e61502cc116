v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CCDD rectifier core} 0 -620 0 0 0.5 0.5 {}
T {Cx in series with each input, Cy from the opposite input to each gate, Rg to the bench or rfdc_gate bias} 0 -570 0 0 0.25 0.25 {}
C {iopin.sym} 0 -480 0 0 {name=p1 lab=rfp}
C {iopin.sym} 0 -450 0 0 {name=p2 lab=rfn}
C {iopin.sym} 0 -420 0 0 {name=p3 lab=vout}
C {iopin.sym} 0 -390 0 0 {name=p4 lab=gnd}
C {ipin.sym} 0 -360 0 0 {name=p5 lab=vbn}
C {ipin.sym} 0 -330 0 0 {name=p6 lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=Mp1
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 30 0 1 {name=l1 lab=xp}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=gp1}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=vout}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vout}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=Mp2
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 30 0 1 {name=l5 lab=xn}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=gp2}
C {lab_pin.sym} 720 -30 0 1 {name=l7 lab=vout}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vout}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=Mn1
l=0.45u
w=10u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 170 0 1 {name=l9 lab=xp}
C {lab_pin.sym} 280 200 0 0 {name=l10 lab=gn1}
C {lab_pin.sym} 320 230 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 320 200 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=Mn2
l=0.45u
w=10u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 170 0 1 {name=l13 lab=xn}
C {lab_pin.sym} 680 200 0 0 {name=l14 lab=gn2}
C {lab_pin.sym} 720 230 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 720 200 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=Cxp
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=4
spiceprefix=X
}
C {lab_pin.sym} 100 70 0 1 {name=l17 lab=xp}
C {lab_pin.sym} 100 130 0 1 {name=l18 lab=rfp}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=Cxn
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=4
spiceprefix=X
}
C {lab_pin.sym} 900 70 0 1 {name=l19 lab=xn}
C {lab_pin.sym} 900 130 0 1 {name=l20 lab=rfn}
C {sg13g2_pr/cap_cmim.sym} 100 -200 0 0 {name=Cyp1
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 -230 0 1 {name=l21 lab=gp1}
C {lab_pin.sym} 100 -170 0 1 {name=l22 lab=rfn}
C {sg13g2_pr/cap_cmim.sym} 100 300 0 0 {name=Cyn1
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 270 0 1 {name=l23 lab=gn1}
C {lab_pin.sym} 100 330 0 1 {name=l24 lab=rfn}
C {sg13g2_pr/cap_cmim.sym} 900 -200 0 0 {name=Cyp2
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 900 -230 0 1 {name=l25 lab=gp2}
C {lab_pin.sym} 900 -170 0 1 {name=l26 lab=rfp}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=Cyn2
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 900 270 0 1 {name=l27 lab=gn2}
C {lab_pin.sym} 900 330 0 1 {name=l28 lab=rfp}
C {sg13g2_pr/rhigh.sym} 200 -300 0 0 {name=Rgp1
w=0.5e-6
l=68e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -330 0 1 {name=l29 lab=vbp}
C {lab_pin.sym} 200 -270 0 1 {name=l30 lab=gp1}
C {sg13g2_pr/rhigh.sym} 800 -300 0 0 {name=Rgp2
w=0.5e-6
l=68e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 -330 0 1 {name=l31 lab=vbp}
C {lab_pin.sym} 800 -270 0 1 {name=l32 lab=gp2}
C {sg13g2_pr/rhigh.sym} 200 400 0 0 {name=Rgn1
w=0.5e-6
l=68e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 370 0 1 {name=l33 lab=gn1}
C {lab_pin.sym} 200 430 0 1 {name=l34 lab=vbn}
C {sg13g2_pr/rhigh.sym} 800 400 0 0 {name=Rgn2
w=0.5e-6
l=68e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 370 0 1 {name=l35 lab=gn2}
C {lab_pin.sym} 800 430 0 1 {name=l36 lab=vbn}
