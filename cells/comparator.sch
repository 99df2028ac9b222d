v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -500 -160 0 0 {name=p2 lab=inn}
C {ipin.sym} -500 -120 0 0 {name=p3 lab=clk}
C {opin.sym} -500 -80 0 0 {name=p4 lab=out}
C {iopin.sym} -500 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 0 0 0 {name=p6 lab=vss}
T {strongarm with a pmos pair, reset low while clk is low} -100 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -150 0 0 {name=MCKP L=0.3 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -180 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -150 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} -80 -120 0 1 {name=l3 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -80 -150 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MCKN L=0.3 W=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -120 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} -80 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=MTA L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -150 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 220 -120 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 -150 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 350 -150 0 0 {name=MTB L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -180 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 -150 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 370 -120 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 370 -150 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {lvt pmos pair: out_ref is 0.40 V at ss_cold, where an nmos pair is barely on} -100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 100 0 0 {name=M1 L=1 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 100 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 130 0 1 {name=l19 sig_type=std_logic lab=dp}
C {lab_pin.sym} 120 100 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=M2 L=1 W=40 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 100 0 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 130 0 1 {name=l23 sig_type=std_logic lab=dn}
C {lab_pin.sym} 320 100 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l25 sig_type=std_logic lab=dp}
C {lab_pin.sym} 80 300 0 0 {name=l26 sig_type=std_logic lab=op}
C {lab_pin.sym} 120 330 0 1 {name=l27 sig_type=std_logic lab=on}
C {lab_pin.sym} 120 300 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l29 sig_type=std_logic lab=dn}
C {lab_pin.sym} 280 300 0 0 {name=l30 sig_type=std_logic lab=on}
C {lab_pin.sym} 320 330 0 1 {name=l31 sig_type=std_logic lab=op}
C {lab_pin.sym} 320 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l33 sig_type=std_logic lab=on}
C {lab_pin.sym} 80 500 0 0 {name=l34 sig_type=std_logic lab=op}
C {lab_pin.sym} 120 530 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 500 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l37 sig_type=std_logic lab=op}
C {lab_pin.sym} 280 500 0 0 {name=l38 sig_type=std_logic lab=on}
C {lab_pin.sym} 320 530 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l41 sig_type=std_logic lab=on}
C {lab_pin.sym} 480 500 0 0 {name=l42 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 520 530 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 500 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 650 500 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 470 0 1 {name=l45 sig_type=std_logic lab=op}
C {lab_pin.sym} 630 500 0 0 {name=l46 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 670 530 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 500 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l49 sig_type=std_logic lab=dp}
C {lab_pin.sym} 480 300 0 0 {name=l50 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 520 330 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 650 300 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 270 0 1 {name=l53 sig_type=std_logic lab=dn}
C {lab_pin.sym} 630 300 0 0 {name=l54 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 670 330 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 300 0 1 {name=l56 sig_type=std_logic lab=vss}
T {inverters keep the latch state off on and op} 900 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MIA0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l58 sig_type=std_logic lab=op}
C {lab_pin.sym} 1020 -370 0 1 {name=l59 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1020 -400 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=MIB0 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l61 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 980 -250 0 0 {name=l62 sig_type=std_logic lab=op}
C {lab_pin.sym} 1020 -220 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -250 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MIA1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=l66 sig_type=std_logic lab=on}
C {lab_pin.sym} 1420 -370 0 1 {name=l67 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1420 -400 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -250 0 0 {name=MIB1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -280 0 1 {name=l69 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1380 -250 0 0 {name=l70 sig_type=std_logic lab=on}
C {lab_pin.sym} 1420 -220 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -250 0 1 {name=l72 sig_type=std_logic lab=vss}
T {nand latch, holds while both sides are reset} 900 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MLA0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l74 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1020 30 0 1 {name=l75 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 0 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1150 0 0 0 {name=MLB0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 -30 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1130 0 0 0 {name=l78 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1170 30 0 1 {name=l79 sig_type=std_logic lab=out}
C {lab_pin.sym} 1170 0 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MLC0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l81 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 200 0 0 {name=l82 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1020 230 0 1 {name=l83 sig_type=std_logic lab=stack0}
C {lab_pin.sym} 1020 200 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 350 0 0 {name=MLD0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 320 0 1 {name=l85 sig_type=std_logic lab=stack0}
C {lab_pin.sym} 980 350 0 0 {name=l86 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1020 380 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 350 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MLA1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l90 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1420 30 0 1 {name=l91 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1420 0 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1550 0 0 0 {name=MLB1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -30 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1530 0 0 0 {name=l94 sig_type=std_logic lab=out}
C {lab_pin.sym} 1570 30 0 1 {name=l95 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1570 0 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MLC1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l97 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1380 200 0 0 {name=l98 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1420 230 0 1 {name=l99 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 1420 200 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 350 0 0 {name=MLD1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 320 0 1 {name=l101 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 1380 350 0 0 {name=l102 sig_type=std_logic lab=out}
C {lab_pin.sym} 1420 380 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 350 0 1 {name=l104 sig_type=std_logic lab=vss}
