v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=rx_en}
C {ipin.sym} -500 -380 0 0 {name=pstby lab=stby}
C {ipin.sym} -500 -420 0 0 {name=ppad lab=pad}
C {opin.sym} -500 -360 0 0 {name=p2 lab=gate5}
C {opin.sym} -500 -320 0 0 {name=p3 lab=clamp}
C {iopin.sym} -500 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -500 -240 0 0 {name=p5 lab=vdd5}
C {iopin.sym} -500 -200 0 0 {name=p6 lab=vss}
T {input buffer} -100 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=rx_en}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=rx_b}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN0 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=rx_b}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=rx_en}
C {lab_pin.sym} 20 -170 0 1 {name=l7 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l10 sig_type=std_logic lab=rx_b}
C {lab_pin.sym} 220 -270 0 1 {name=l11 sig_type=std_logic lab=rx}
C {lab_pin.sym} 220 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l13 sig_type=std_logic lab=rx}
C {lab_pin.sym} 180 -200 0 0 {name=l14 sig_type=std_logic lab=rx_b}
C {lab_pin.sym} 220 -170 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {receive delays, reset at once when rx_en falls} 400 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -300 0 0 {name=RD1 L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -330 0 1 {name=l17 sig_type=std_logic lab=rx}
C {lab_pin.sym} 500 -270 0 1 {name=l18 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 480 -300 0 0 {name=l19 sig_type=std_logic lab=vss}
T {first delay} 480 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=CD1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 1 {name=l20 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 600 -270 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l22 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 680 -300 0 0 {name=l23 sig_type=std_logic lab=rx_b}
C {lab_pin.sym} 720 -270 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -300 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 850 -300 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -330 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 830 -300 0 0 {name=l27 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 870 -270 0 1 {name=l28 sig_type=std_logic lab=d1_b}
C {lab_pin.sym} 870 -300 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 850 -200 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -230 0 1 {name=l30 sig_type=std_logic lab=d1_b}
C {lab_pin.sym} 830 -200 0 0 {name=l31 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 870 -170 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 -200 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l35 sig_type=std_logic lab=d1_b}
C {lab_pin.sym} 1020 -270 0 1 {name=l36 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1020 -300 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l38 sig_type=std_logic lab=d1}
C {lab_pin.sym} 980 -200 0 0 {name=l39 sig_type=std_logic lab=d1_b}
C {lab_pin.sym} 1020 -170 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -300 0 0 {name=RD2 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -330 0 1 {name=l42 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1200 -270 0 1 {name=l43 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 1180 -300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {delay to the clamp release} 1180 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -300 0 0 {name=CD2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 1 {name=l45 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 1300 -270 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l47 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 1380 -300 0 0 {name=l48 sig_type=std_logic lab=rx_b}
C {lab_pin.sym} 1420 -270 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -300 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -300 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -330 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1530 -300 0 0 {name=l52 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 1570 -270 0 1 {name=l53 sig_type=std_logic lab=d2_b}
C {lab_pin.sym} 1570 -300 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -200 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -230 0 1 {name=l55 sig_type=std_logic lab=d2_b}
C {lab_pin.sym} 1530 -200 0 0 {name=l56 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 1570 -170 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1570 -200 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -300 0 0 {name=l60 sig_type=std_logic lab=d2_b}
C {lab_pin.sym} 1720 -270 0 1 {name=l61 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1720 -300 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l63 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1680 -200 0 0 {name=l64 sig_type=std_logic lab=d2_b}
C {lab_pin.sym} 1720 -170 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -200 0 1 {name=l66 sig_type=std_logic lab=vss}
T {clamp on before the pull-down, off after the delays} -100 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l68 sig_type=std_logic lab=rx}
C {lab_pin.sym} 20 30 0 1 {name=l69 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 20 0 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 0 0 0 {name=MPB6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -30 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 130 0 0 0 {name=l72 sig_type=std_logic lab=d2}
C {lab_pin.sym} 170 30 0 1 {name=l73 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 170 0 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNA6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l75 sig_type=std_logic lab=clamp}
C {lab_pin.sym} -20 100 0 0 {name=l76 sig_type=std_logic lab=rx}
C {lab_pin.sym} 20 130 0 1 {name=l77 sig_type=std_logic lab=st6}
C {lab_pin.sym} 20 100 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 100 0 0 {name=MNB6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 70 0 1 {name=l79 sig_type=std_logic lab=st6}
C {lab_pin.sym} 130 100 0 0 {name=l80 sig_type=std_logic lab=d2}
C {lab_pin.sym} 170 130 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 100 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 350 0 0 0 {name=MP7 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -30 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 0 0 0 {name=l84 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 370 30 0 1 {name=l85 sig_type=std_logic lab=clamp_b1}
C {lab_pin.sym} 370 0 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 350 100 0 0 {name=MN7 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 70 0 1 {name=l87 sig_type=std_logic lab=clamp_b1}
C {lab_pin.sym} 330 100 0 0 {name=l88 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 370 130 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 100 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 350 250 0 0 {name=MP7b L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 220 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 250 0 0 {name=l92 sig_type=std_logic lab=clamp_b1}
C {lab_pin.sym} 370 280 0 1 {name=l93 sig_type=std_logic lab=clamp_d}
C {lab_pin.sym} 370 250 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 350 350 0 0 {name=MN7b L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 320 0 1 {name=l95 sig_type=std_logic lab=clamp_d}
C {lab_pin.sym} 330 350 0 0 {name=l96 sig_type=std_logic lab=clamp_b1}
C {lab_pin.sym} 370 380 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 350 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 350 500 0 0 {name=MP7c L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 470 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 330 500 0 0 {name=l100 sig_type=std_logic lab=clamp_d}
C {lab_pin.sym} 370 530 0 1 {name=l101 sig_type=std_logic lab=clamp_b}
C {lab_pin.sym} 370 500 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 350 600 0 0 {name=MN7c L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 570 0 1 {name=l103 sig_type=std_logic lab=clamp_b}
C {lab_pin.sym} 330 600 0 0 {name=l104 sig_type=std_logic lab=clamp_d}
C {lab_pin.sym} 370 630 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 600 0 1 {name=l106 sig_type=std_logic lab=vss}
T {long, so gate5 falls after the clamp is on} 330 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 0 0 0 {name=MPA8 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -30 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 530 0 0 0 {name=l108 sig_type=std_logic lab=rx}
C {lab_pin.sym} 570 30 0 1 {name=l109 sig_type=std_logic lab=st8}
C {lab_pin.sym} 570 0 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPB8 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l111 sig_type=std_logic lab=st8}
C {lab_pin.sym} 680 0 0 0 {name=l112 sig_type=std_logic lab=clamp_b}
C {lab_pin.sym} 720 30 0 1 {name=l113 sig_type=std_logic lab=pull_down}
C {lab_pin.sym} 720 0 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 550 100 0 0 {name=MNA8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 70 0 1 {name=l115 sig_type=std_logic lab=pull_down}
C {lab_pin.sym} 530 100 0 0 {name=l116 sig_type=std_logic lab=rx}
C {lab_pin.sym} 570 130 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 100 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MNB8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l119 sig_type=std_logic lab=pull_down}
C {lab_pin.sym} 680 100 0 0 {name=l120 sig_type=std_logic lab=clamp_b}
C {lab_pin.sym} 720 130 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l122 sig_type=std_logic lab=vss}
T {level shifter to vdd5, output low in receive} -100 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=MLN1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l147 sig_type=std_logic lab=pull_gate}
C {lab_pin.sym} -20 1000 0 0 {name=l148 sig_type=std_logic lab=rx}
C {lab_pin.sym} 20 1030 0 1 {name=l149 sig_type=std_logic lab=shift_low}
C {lab_pin.sym} 20 1000 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1000 0 0 {name=MLN2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l151 sig_type=std_logic lab=shift_b}
C {lab_pin.sym} 180 1000 0 0 {name=l152 sig_type=std_logic lab=rx_b}
C {lab_pin.sym} 220 1030 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1000 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=MLP1 L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l155 sig_type=std_logic lab=vdd5}
C {lab_pin.sym} -20 900 0 0 {name=l156 sig_type=std_logic lab=shift_b}
C {lab_pin.sym} 20 930 0 1 {name=l157 sig_type=std_logic lab=pull_gate}
C {lab_pin.sym} 20 900 0 1 {name=l158 sig_type=std_logic lab=vdd5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 900 0 0 {name=MLP2 L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l159 sig_type=std_logic lab=vdd5}
C {lab_pin.sym} 180 900 0 0 {name=l160 sig_type=std_logic lab=pull_gate}
C {lab_pin.sym} 220 930 0 1 {name=l161 sig_type=std_logic lab=shift_b}
C {lab_pin.sym} 220 900 0 1 {name=l162 sig_type=std_logic lab=vdd5}
T {on-level about 2.3 V, two wide diodes below a weak source, stiff against the pad's coupling} 600 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 900 0 0 {name=MB L=12 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l163 sig_type=std_logic lab=bias_source}
C {lab_pin.sym} 680 900 0 0 {name=l164 sig_type=std_logic lab=bias_gate}
C {lab_pin.sym} 720 930 0 1 {name=l165 sig_type=std_logic lab=vlim}
C {lab_pin.sym} 720 900 0 1 {name=l166 sig_type=std_logic lab=vdd5}
T {about 14 uA, so vlim is back before the clamp opens; off in standby} 680 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 1050 0 0 {name=MS1 L=1 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 1020 0 1 {name=l167 sig_type=std_logic lab=vlim}
C {lab_pin.sym} 680 1050 0 0 {name=l168 sig_type=std_logic lab=vlim}
C {lab_pin.sym} 720 1080 0 1 {name=l169 sig_type=std_logic lab=stack}
C {lab_pin.sym} 720 1050 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 1200 0 0 {name=MS2 L=1 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l171 sig_type=std_logic lab=stack}
C {lab_pin.sym} 680 1200 0 0 {name=l172 sig_type=std_logic lab=stack}
C {lab_pin.sym} 720 1230 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1200 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1050 0 0 {name=CL model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1020 0 1 {name=l175 sig_type=std_logic lab=vlim}
C {lab_pin.sym} 900 1080 0 1 {name=l176 sig_type=std_logic lab=vss}
T {supplies the gate charge} 880 1095 0 0 0.2 0.2 {}
T {gate5 drive} 1100 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 900 0 0 {name=MPU L=0.5 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l177 sig_type=std_logic lab=vlim}
C {lab_pin.sym} 1180 900 0 0 {name=l178 sig_type=std_logic lab=pull_gate}
C {lab_pin.sym} 1220 930 0 1 {name=l179 sig_type=std_logic lab=gate5}
C {lab_pin.sym} 1220 900 0 1 {name=l180 sig_type=std_logic lab=vlim}
T {pull-up, on through receive: wide, so that gate5 holds at vlim while the pad's edge pushes charge into it} 1180 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1050 0 0 {name=MPD L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1020 0 1 {name=l181 sig_type=std_logic lab=gate5}
C {lab_pin.sym} 1180 1050 0 0 {name=l182 sig_type=std_logic lab=pull_down}
C {lab_pin.sym} 1220 1080 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1050 0 1 {name=l184 sig_type=std_logic lab=vss}
T {standby and the pad detector hold receive off} -350 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN0S L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l301 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} -20 -100 0 0 {name=l302 sig_type=std_logic lab=awake}
C {lab_pin.sym} 20 -70 0 1 {name=l303 sig_type=std_logic lab=nand_low}
C {lab_pin.sym} 20 -100 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 -100 0 0 {name=MN0C L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -130 0 1 {name=l305 sig_type=std_logic lab=nand_low}
C {lab_pin.sym} 130 -100 0 0 {name=l306 sig_type=std_logic lab=pad_clear}
C {lab_pin.sym} 170 -70 0 1 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 -100 0 1 {name=l308 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -150 -300 0 0 {name=MP0S L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 -330 0 1 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -170 -300 0 0 {name=l310 sig_type=std_logic lab=awake}
C {lab_pin.sym} -130 -270 0 1 {name=l311 sig_type=std_logic lab=rx_b}
C {lab_pin.sym} -130 -300 0 1 {name=l312 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -150 -200 0 0 {name=MP0C L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 -230 0 1 {name=l313 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -170 -200 0 0 {name=l314 sig_type=std_logic lab=pad_clear}
C {lab_pin.sym} -130 -170 0 1 {name=l315 sig_type=std_logic lab=rx_b}
C {lab_pin.sym} -130 -200 0 1 {name=l316 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=l317 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -300 0 0 {name=l318 sig_type=std_logic lab=stby}
C {lab_pin.sym} -280 -270 0 1 {name=l319 sig_type=std_logic lab=awake}
C {lab_pin.sym} -280 -300 0 1 {name=l320 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l321 sig_type=std_logic lab=awake}
C {lab_pin.sym} -320 -200 0 0 {name=l322 sig_type=std_logic lab=stby}
C {lab_pin.sym} -280 -170 0 1 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -200 0 1 {name=l324 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1150 0 0 {name=MLN1S L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=l325 sig_type=std_logic lab=shift_low}
C {lab_pin.sym} -20 1150 0 0 {name=l326 sig_type=std_logic lab=pad_low}
C {lab_pin.sym} 20 1180 0 1 {name=l327 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1150 0 1 {name=l328 sig_type=std_logic lab=vss}
T {standby to vdd5} -100 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1400 0 0 {name=MSP1 L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l329 sig_type=std_logic lab=vdd5}
C {lab_pin.sym} -20 1400 0 0 {name=l330 sig_type=std_logic lab=sleep5}
C {lab_pin.sym} 20 1430 0 1 {name=l331 sig_type=std_logic lab=sleep5_b}
C {lab_pin.sym} 20 1400 0 1 {name=l332 sig_type=std_logic lab=vdd5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1400 0 0 {name=MSP2 L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l333 sig_type=std_logic lab=vdd5}
C {lab_pin.sym} 180 1400 0 0 {name=l334 sig_type=std_logic lab=sleep5_b}
C {lab_pin.sym} 220 1430 0 1 {name=l335 sig_type=std_logic lab=sleep5}
C {lab_pin.sym} 220 1400 0 1 {name=l336 sig_type=std_logic lab=vdd5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1500 0 0 {name=MSN1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l337 sig_type=std_logic lab=sleep5_b}
C {lab_pin.sym} -20 1500 0 0 {name=l338 sig_type=std_logic lab=stby}
C {lab_pin.sym} 20 1530 0 1 {name=l339 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l340 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1500 0 0 {name=MSN2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l341 sig_type=std_logic lab=sleep5}
C {lab_pin.sym} 180 1500 0 0 {name=l342 sig_type=std_logic lab=awake}
C {lab_pin.sym} 220 1530 0 1 {name=l343 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1500 0 1 {name=l344 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 750 0 0 {name=MBS L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 720 0 1 {name=l345 sig_type=std_logic lab=vdd5}
C {lab_pin.sym} 680 750 0 0 {name=l346 sig_type=std_logic lab=sleep5}
C {lab_pin.sym} 720 780 0 1 {name=l347 sig_type=std_logic lab=bias_source}
C {lab_pin.sym} 720 750 0 1 {name=l348 sig_type=std_logic lab=vdd5}
C {sky130_fd_pr/res_high_po_0p35.sym} 350 950 0 0 {name=RB L=450 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 350 920 0 1 {name=l349 sig_type=std_logic lab=bias_gate}
C {lab_pin.sym} 350 980 0 1 {name=l350 sig_type=std_logic lab=vss}
C {lab_pin.sym} 330 950 0 0 {name=l351 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 950 0 0 {name=CB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 920 0 1 {name=l352 sig_type=std_logic lab=vdd5}
C {lab_pin.sym} 200 980 0 1 {name=l353 sig_type=std_logic lab=bias_gate}
T {RB and CB: MB's gate follows vdd5 above about 300 kHz, so vdd5 ripple barely moves MB's current into vlim, which now reaches gate5 through the pull-up} 150 1000 0 0 0.2 0.2 {}
T {trickle of about 0.5 uA holds vlim at 1.6 to 1.9 V in standby, so it is back well within 400 ns of waking; three in series because the model stops at L = 20} 150 1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 1100 0 0 {name=MT1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l354 sig_type=std_logic lab=vdd5}
C {lab_pin.sym} 480 1100 0 0 {name=l355 sig_type=std_logic lab=vlim}
C {lab_pin.sym} 520 1130 0 1 {name=l356 sig_type=std_logic lab=trickle1}
C {lab_pin.sym} 520 1100 0 1 {name=l357 sig_type=std_logic lab=vdd5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 350 1100 0 0 {name=MT2 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 370 1070 0 1 {name=l358 sig_type=std_logic lab=trickle1}
C {lab_pin.sym} 330 1100 0 0 {name=l359 sig_type=std_logic lab=vlim}
C {lab_pin.sym} 370 1130 0 1 {name=l360 sig_type=std_logic lab=trickle2}
C {lab_pin.sym} 370 1100 0 1 {name=l361 sig_type=std_logic lab=vdd5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1100 0 0 {name=MT3 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l362 sig_type=std_logic lab=trickle2}
C {lab_pin.sym} 180 1100 0 0 {name=l363 sig_type=std_logic lab=vlim}
C {lab_pin.sym} 220 1130 0 1 {name=l364 sig_type=std_logic lab=vlim}
C {lab_pin.sym} 220 1100 0 1 {name=l365 sig_type=std_logic lab=vdd5}
T {pad detector, about 0.9 V on the pad} 900 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1400 0 0 {name=MSE L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l366 sig_type=std_logic lab=pad}
C {lab_pin.sym} 880 1400 0 0 {name=l367 sig_type=std_logic lab=vdd5}
C {lab_pin.sym} 920 1430 0 1 {name=l368 sig_type=std_logic lab=pad_sense}
C {lab_pin.sym} 920 1400 0 1 {name=l369 sig_type=std_logic lab=vss}
T {follows the pad up to about vdd5 less a threshold and draws no current from it; MDN1 wide and MDP1 weak for a low threshold} 880 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1400 0 0 {name=MDP1 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1370 0 1 {name=l370 sig_type=std_logic lab=vdd5}
C {lab_pin.sym} 1080 1400 0 0 {name=l371 sig_type=std_logic lab=pad_sense}
C {lab_pin.sym} 1120 1430 0 1 {name=l372 sig_type=std_logic lab=pad_low}
C {lab_pin.sym} 1120 1400 0 1 {name=l373 sig_type=std_logic lab=vdd5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 1500 0 0 {name=MDN1 L=0.5 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1470 0 1 {name=l374 sig_type=std_logic lab=pad_low}
C {lab_pin.sym} 1080 1500 0 0 {name=l375 sig_type=std_logic lab=pad_sense}
C {lab_pin.sym} 1120 1530 0 1 {name=l376 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1500 0 1 {name=l377 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1400 0 0 {name=MDP2 L=0.5 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 1 {name=l378 sig_type=std_logic lab=vdd5}
C {lab_pin.sym} 1280 1400 0 0 {name=l379 sig_type=std_logic lab=pad_low}
C {lab_pin.sym} 1320 1430 0 1 {name=l380 sig_type=std_logic lab=pad_high}
C {lab_pin.sym} 1320 1400 0 1 {name=l381 sig_type=std_logic lab=vdd5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1500 0 0 {name=MDN2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 1470 0 1 {name=l382 sig_type=std_logic lab=pad_high}
C {lab_pin.sym} 1280 1500 0 0 {name=l383 sig_type=std_logic lab=pad_low}
C {lab_pin.sym} 1320 1530 0 1 {name=l384 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1500 0 1 {name=l385 sig_type=std_logic lab=vss}
T {MDG wide, so that gate5 is down within about 0.3 ns} 1480 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1500 0 0 {name=MDG L=0.5 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l386 sig_type=std_logic lab=gate5}
C {lab_pin.sym} 1480 1500 0 0 {name=l387 sig_type=std_logic lab=pad_high}
C {lab_pin.sym} 1520 1530 0 1 {name=l388 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1500 0 1 {name=l389 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 1400 0 0 {name=MDP4 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 1370 0 1 {name=l390 sig_type=std_logic lab=vdd5}
C {lab_pin.sym} 1880 1400 0 0 {name=l391 sig_type=std_logic lab=pad_high}
C {lab_pin.sym} 1920 1430 0 1 {name=l392 sig_type=std_logic lab=pad_low_late}
C {lab_pin.sym} 1920 1400 0 1 {name=l393 sig_type=std_logic lab=vdd5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 1500 0 0 {name=MDN4 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 1470 0 1 {name=l394 sig_type=std_logic lab=pad_low_late}
C {lab_pin.sym} 1880 1500 0 0 {name=l395 sig_type=std_logic lab=pad_high}
C {lab_pin.sym} 1920 1530 0 1 {name=l396 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1500 0 1 {name=l397 sig_type=std_logic lab=vss}
T {the pull-up is turned off a gate after MDG pulls gate5 down, which then takes the charge that MPU's gate pushes into gate5} 1880 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 1400 0 0 {name=MDU L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 1370 0 1 {name=l398 sig_type=std_logic lab=vdd5}
C {lab_pin.sym} 1680 1400 0 0 {name=l399 sig_type=std_logic lab=pad_low_late}
C {lab_pin.sym} 1720 1430 0 1 {name=l400 sig_type=std_logic lab=pull_gate}
C {lab_pin.sym} 1720 1400 0 1 {name=l401 sig_type=std_logic lab=vdd5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 1500 0 0 {name=MDS L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 1470 0 1 {name=l402 sig_type=std_logic lab=shift_b}
C {lab_pin.sym} 1680 1500 0 0 {name=l403 sig_type=std_logic lab=pad_high}
C {lab_pin.sym} 1720 1530 0 1 {name=l404 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1500 0 1 {name=l405 sig_type=std_logic lab=vss}
T {back to vdd, holds receive off; low also while vdd5 is absent} 900 1560 0 0 0.2 0.2 {}
T {slow and small, because a fast 5 V edge on MLP's gate pushes over 10 uA into vdd when vdd is absent} 1500 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1650 0 0 {name=MDP3 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 1620 0 1 {name=l406 sig_type=std_logic lab=vdd5}
C {lab_pin.sym} 1480 1650 0 0 {name=l407 sig_type=std_logic lab=pad_low}
C {lab_pin.sym} 1520 1680 0 1 {name=l408 sig_type=std_logic lab=pad_high_slow}
C {lab_pin.sym} 1520 1650 0 1 {name=l409 sig_type=std_logic lab=vdd5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1750 0 0 {name=MDN3 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 1720 0 1 {name=l410 sig_type=std_logic lab=pad_high_slow}
C {lab_pin.sym} 1480 1750 0 0 {name=l411 sig_type=std_logic lab=pad_low}
C {lab_pin.sym} 1520 1780 0 1 {name=l412 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1750 0 1 {name=l413 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1700 0 0 {name=CLS model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 1670 0 1 {name=l414 sig_type=std_logic lab=pad_high_slow}
C {lab_pin.sym} 1700 1730 0 1 {name=l415 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1650 0 0 {name=MLP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 1620 0 1 {name=l416 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1650 0 0 {name=l417 sig_type=std_logic lab=pad_high_slow}
C {lab_pin.sym} 920 1680 0 1 {name=l418 sig_type=std_logic lab=pad_clear_p}
C {lab_pin.sym} 920 1650 0 1 {name=l419 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 1750 0 0 {name=MLPS L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1720 0 1 {name=l420 sig_type=std_logic lab=pad_clear_p}
C {lab_pin.sym} 880 1750 0 0 {name=l421 sig_type=std_logic lab=no_vdd5}
C {lab_pin.sym} 920 1780 0 1 {name=l422 sig_type=std_logic lab=pad_clear}
C {lab_pin.sym} 920 1750 0 1 {name=l423 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 1750 0 0 {name=MLN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1720 0 1 {name=l424 sig_type=std_logic lab=pad_clear}
C {lab_pin.sym} 1080 1750 0 0 {name=l425 sig_type=std_logic lab=pad_high_slow}
C {lab_pin.sym} 1120 1780 0 1 {name=l426 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1750 0 1 {name=l427 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1750 0 0 {name=MLNS L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1720 0 1 {name=l428 sig_type=std_logic lab=pad_clear}
C {lab_pin.sym} 1280 1750 0 0 {name=l429 sig_type=std_logic lab=no_vdd5}
C {lab_pin.sym} 1320 1780 0 1 {name=l430 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1750 0 1 {name=l431 sig_type=std_logic lab=vss}
T {vdd absent: gate5 held low from vlim, level shifters set, vlim bias on; MVP long to leak little while vdd is up, MPV wide so the pad's edge barely lifts gate5} -100 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1700 0 0 {name=MVP L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l432 sig_type=std_logic lab=vlim}
C {lab_pin.sym} -20 1700 0 0 {name=l433 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1730 0 1 {name=l434 sig_type=std_logic lab=no_vdd}
C {lab_pin.sym} 20 1700 0 1 {name=l435 sig_type=std_logic lab=vlim}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1800 0 0 {name=MVN L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l436 sig_type=std_logic lab=no_vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l437 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l438 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l439 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1800 0 0 {name=MPV L=0.5 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l440 sig_type=std_logic lab=gate5}
C {lab_pin.sym} 180 1800 0 0 {name=l441 sig_type=std_logic lab=no_vdd}
C {lab_pin.sym} 220 1830 0 1 {name=l442 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1800 0 1 {name=l443 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1800 0 0 {name=MVS L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l444 sig_type=std_logic lab=sleep5}
C {lab_pin.sym} 380 1800 0 0 {name=l445 sig_type=std_logic lab=no_vdd}
C {lab_pin.sym} 420 1830 0 1 {name=l446 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l447 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1800 0 0 {name=MVL L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l448 sig_type=std_logic lab=shift_b}
C {lab_pin.sym} 580 1800 0 0 {name=l449 sig_type=std_logic lab=no_vdd}
C {lab_pin.sym} 620 1830 0 1 {name=l450 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1800 0 1 {name=l451 sig_type=std_logic lab=vss}
T {vdd5 absent: receive held off} -100 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1950 0 0 {name=MWP L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1920 0 1 {name=l452 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1950 0 0 {name=l453 sig_type=std_logic lab=vdd5}
C {lab_pin.sym} 20 1980 0 1 {name=l454 sig_type=std_logic lab=no_vdd5}
C {lab_pin.sym} 20 1950 0 1 {name=l455 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2050 0 0 {name=MWN L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2020 0 1 {name=l456 sig_type=std_logic lab=no_vdd5}
C {lab_pin.sym} -20 2050 0 0 {name=l457 sig_type=std_logic lab=vdd5}
C {lab_pin.sym} 20 2080 0 1 {name=l458 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2050 0 1 {name=l459 sig_type=std_logic lab=vss}
