v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=lna_in dir=inout}
L 7 -100 -40 -80 -40 {}
T {lna_in} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vin_ref dir=inout}
L 7 -100 0 -80 0 {}
T {vin_ref} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vss dir=inout}
L 7 100 -40 80 -40 {}
T {vss} 75 -46 0 1 0.2 0.2 {}
T {@symname} -75 65 0 0 0.25 0.25 {}
T {@name} -75 -80 0 0 0.25 0.25 {}
