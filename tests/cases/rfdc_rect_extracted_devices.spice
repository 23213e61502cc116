* Test input: the device lines of the first cut as signoff extract wrote them from make layout, the wiring left out
.subckt rfdc_rect rfp rfn vout gnd vbn vbp
X2 xp gp1 vout vout sg13_hv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X8 xn gp2 vout vout sg13_hv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X12 vout gp2 xn vout sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X14 vout gp2 xn vout sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X20 vout gp1 xp vout sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X21 vout gp1 xp vout sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X22 gnd gn1 xp gnd sg13_hv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.45u pre_layout=0
X23 xn gn2 gnd gnd sg13_hv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.45u pre_layout=0
X32 xp gp1 vout vout sg13_hv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X33 xn gp2 vout vout sg13_hv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.45u pre_layout=0
X34 gnd gn2 xn gnd sg13_hv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.45u pre_layout=0
X35 xp gn1 gnd gnd sg13_hv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.45u pre_layout=0
X42 xn gn2 gnd gnd sg13_hv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.45u pre_layout=0
X43 gnd gn1 xp gnd sg13_hv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.45u pre_layout=0
X44 gnd gn2 xn gnd sg13_hv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.45u pre_layout=0
X45 xp gn1 gnd gnd sg13_hv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.45u pre_layout=0
.ends
