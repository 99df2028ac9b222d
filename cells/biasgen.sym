v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=iref dir=in}
L 7 -100 -100 -80 -100 {}
T {iref} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=stby dir=in}
L 7 -100 -80 -80 -80 {}
T {stby} -75 -86 0 0 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=vbp dir=out}
L 7 100 -100 80 -100 {}
T {vbp} 75 -106 0 1 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vbp_dac dir=in}
L 7 -100 -60 -80 -60 {}
T {vbp_dac} -75 -66 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vin_ref dir=out}
L 7 100 -60 80 -60 {}
T {vin_ref} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=out_ref dir=out}
L 7 100 -20 80 -20 {}
T {out_ref} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vcas dir=out}
L 7 100 20 80 20 {}
T {vcas} 75 14 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vdd dir=inout}
L 7 100 60 80 60 {}
T {vdd} 75 54 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
L 7 100 100 80 100 {}
T {vss} 75 94 0 1 0.2 0.2 {}
T {@symname} -75 145 0 0 0.25 0.25 {}
T {@name} -75 -160 0 0 0.25 0.25 {}
