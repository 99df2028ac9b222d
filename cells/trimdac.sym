v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=trim4 dir=in}
L 7 -100 -100 -80 -100 {}
T {trim4} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=trim3 dir=in}
L 7 -100 -60 -80 -60 {}
T {trim3} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=trim2 dir=in}
L 7 -100 -20 -80 -20 {}
T {trim2} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=trim1 dir=in}
L 7 -100 20 -80 20 {}
T {trim1} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=trim0 dir=in}
L 7 -100 60 -80 60 {}
T {trim0} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=trimh dir=in}
L 7 -100 80 -80 80 {}
T {trimh} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vbp_dac dir=in}
L 7 -100 100 -80 100 {}
T {vbp_dac} -75 94 0 0 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=trim_a dir=out}
L 7 100 -100 80 -100 {}
T {trim_a} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=trim_b dir=out}
L 7 100 -60 80 -60 {}
T {trim_b} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vdd dir=inout}
L 7 100 -20 80 -20 {}
T {vdd} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
L 7 100 20 80 20 {}
T {vss} 75 14 0 1 0.2 0.2 {}
T {@symname} -75 125 0 0 0.25 0.25 {}
T {@name} -75 -140 0 0 0.25 0.25 {}
