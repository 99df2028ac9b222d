v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=rx_en dir=in}
L 7 -100 -80 -80 -80 {}
T {rx_en} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=stby dir=in}
L 7 -100 -60 -80 -60 {}
T {stby} -75 -66 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=pad dir=in}
L 7 100 0 80 0 {}
T {pad} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=gate5 dir=out}
L 7 100 -80 80 -80 {}
T {gate5} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=clamp dir=out}
L 7 100 -40 80 -40 {}
T {clamp} 75 -46 0 1 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdd dir=inout}
L 7 -100 -40 -80 -40 {}
T {vdd} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd5 dir=inout}
L 7 -100 0 -80 0 {}
T {vdd5} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout}
L 7 -100 40 -80 40 {}
T {vss} -75 34 0 0 0.2 0.2 {}
T {@symname} -75 105 0 0 0.25 0.25 {}
T {@name} -75 -120 0 0 0.25 0.25 {}
