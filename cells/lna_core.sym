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
B 5 -102.5 -102.5 -97.5 -97.5 {name=inp dir=in}
L 7 -100 -100 -80 -100 {}
T {inp} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inn dir=in}
L 7 -100 -60 -80 -60 {}
T {inn} -75 -66 0 0 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=out dir=out}
L 7 100 -100 80 -100 {}
T {out} 75 -106 0 1 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vbp dir=in}
L 7 -100 -20 -80 -20 {}
T {vbp} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vcas dir=in}
L 7 -100 20 -80 20 {}
T {vcas} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=trim_a dir=inout}
L 7 -100 60 -80 60 {}
T {trim_a} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=trim_b dir=inout}
L 7 -100 100 -80 100 {}
T {trim_b} -75 94 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vdd dir=inout}
L 7 100 -60 80 -60 {}
T {vdd} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vss dir=inout}
L 7 100 -20 80 -20 {}
T {vss} 75 -26 0 1 0.2 0.2 {}
T {@symname} -75 145 0 0 0.25 0.25 {}
T {@name} -75 -160 0 0 0.25 0.25 {}
