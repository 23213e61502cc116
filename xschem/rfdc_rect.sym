v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 40 80 40 {}
L 4 -20 -100 -20 -80 {}
L 4 20 -100 20 -80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=rfp dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=rfn dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=vout dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=gnd dir=inout}
B 5 -22.5 -102.5 -17.5 -97.5 {name=vbn dir=in}
B 5 17.5 -102.5 22.5 -97.5 {name=vbp dir=in}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 0 50 0 0 0.25 0.25 {hcenter=true}
T {rfp} -55 -45 0 0 0.2 0.2 {}
T {rfn} -55 35 0 0 0.2 0.2 {}
T {vout} 55 -45 0 1 0.2 0.2 {}
T {gnd} 55 35 0 1 0.2 0.2 {}
T {vbn} -20 -75 0 0 0.2 0.2 {hcenter=true}
T {vbp} 20 -75 0 0 0.2 0.2 {hcenter=true}
