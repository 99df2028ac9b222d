v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=pad}
C {iopin.sym} -500 -360 0 0 {name=p2 lab=lna_in}
C {iopin.sym} -500 -320 0 0 {name=p3 lab=vin_ref}
C {ipin.sym} -500 -280 0 0 {name=p4 lab=gate5}
C {ipin.sym} -500 -240 0 0 {name=p5 lab=clamp}
C {iopin.sym} -500 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -500 -160 0 0 {name=p7 lab=vss}
T {series switch, clamp to vin_ref, input diodes} -100 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MS L=0.5 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=pad}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gate5}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=lna_in}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {about 50 Ohm at gate5 2.5 V, no wider: gate charge reaches lna_in} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MC L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=lna_in}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=vin_ref}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum clamp} -20 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MD L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=lna_in}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=clamp_b}
C {lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=lna_in}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {dummy of the clamp size, since half would be below the minimum width; it takes back the charge the clamp leaves on lna_in} -20 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l14 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 420 230 0 1 {name=l15 sig_type=std_logic lab=clamp_b}
C {lab_pin.sym} 420 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l17 sig_type=std_logic lab=clamp_b}
C {lab_pin.sym} 380 400 0 0 {name=l18 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 420 430 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MPN L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l21 sig_type=std_logic lab=lna_in}
C {lab_pin.sym} 780 200 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 230 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l26 sig_type=std_logic lab=vss}
T {input protection by the drain junctions of off devices; a kit diode here adds its 600 pOhm series resistor} 780 245 0 0 0.2 0.2 {}
T {next to the 2 MOhm node and leaves the operating point off by mV} 780 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPP L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 430 0 1 {name=l24 sig_type=std_logic lab=lna_in}
C {lab_pin.sym} 820 400 0 1 {name=l28 sig_type=std_logic lab=vdd}
