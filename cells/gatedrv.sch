v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=rx_en}
C {ipin.sym} -500 -380 0 0 {name=pstby lab=stby}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=rx_b}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=rx_en}
C {lab_pin.sym} 20 -170 0 1 {name=l7 sig_type=std_logic lab=vss}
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
T {delay to the pull-up release} 480 -255 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPA9 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l124 sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 30 0 1 {name=l125 sig_type=std_logic lab=st9}
C {lab_pin.sym} 920 0 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1050 0 0 0 {name=MPB9 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 1 {name=l127 sig_type=std_logic lab=st9}
C {lab_pin.sym} 1030 0 0 0 {name=l128 sig_type=std_logic lab=rx_b}
C {lab_pin.sym} 1070 30 0 1 {name=l129 sig_type=std_logic lab=pull_on}
C {lab_pin.sym} 1070 0 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MNA9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l131 sig_type=std_logic lab=pull_on}
C {lab_pin.sym} 880 100 0 0 {name=l132 sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 130 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 100 0 0 {name=MNB9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 70 0 1 {name=l135 sig_type=std_logic lab=pull_on}
C {lab_pin.sym} 1030 100 0 0 {name=l136 sig_type=std_logic lab=rx_b}
C {lab_pin.sym} 1070 130 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1070 100 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=MP10 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1230 0 0 0 {name=l140 sig_type=std_logic lab=pull_on}
C {lab_pin.sym} 1270 30 0 1 {name=l141 sig_type=std_logic lab=pull_on_b}
C {lab_pin.sym} 1270 0 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1250 100 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 70 0 1 {name=l143 sig_type=std_logic lab=pull_on_b}
C {lab_pin.sym} 1230 100 0 0 {name=l144 sig_type=std_logic lab=pull_on}
C {lab_pin.sym} 1270 130 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 100 0 1 {name=l146 sig_type=std_logic lab=vss}
T {level shifter to vdd5, output low while the pull-up is on} -100 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=MLN1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l147 sig_type=std_logic lab=pull_gate}
C {lab_pin.sym} -20 1000 0 0 {name=l148 sig_type=std_logic lab=pull_on}
C {lab_pin.sym} 20 1030 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1000 0 0 {name=MLN2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l151 sig_type=std_logic lab=shift_b}
C {lab_pin.sym} 180 1000 0 0 {name=l152 sig_type=std_logic lab=pull_on_b}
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
C {lab_pin.sym} 720 870 0 1 {name=l163 sig_type=std_logic lab=vdd5}
C {lab_pin.sym} 680 900 0 0 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 930 0 1 {name=l165 sig_type=std_logic lab=vlim}
C {lab_pin.sym} 720 900 0 1 {name=l166 sig_type=std_logic lab=vdd5}
T {a few uA, so vlim is back before the clamp opens} 680 945 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 900 0 0 {name=MPU L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l177 sig_type=std_logic lab=vlim}
C {lab_pin.sym} 1180 900 0 0 {name=l178 sig_type=std_logic lab=pull_gate}
C {lab_pin.sym} 1220 930 0 1 {name=l179 sig_type=std_logic lab=gate5}
C {lab_pin.sym} 1220 900 0 1 {name=l180 sig_type=std_logic lab=vlim}
T {pull-up, released once gate5 is up} 1180 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1050 0 0 {name=MPD L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1020 0 1 {name=l181 sig_type=std_logic lab=gate5}
C {lab_pin.sym} 1180 1050 0 0 {name=l182 sig_type=std_logic lab=pull_down}
C {lab_pin.sym} 1220 1080 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1050 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1000 0 0 {name=RK L=1800 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 970 0 1 {name=l185 sig_type=std_logic lab=vlim}
C {lab_pin.sym} 1500 1030 0 1 {name=l186 sig_type=std_logic lab=gate5}
C {lab_pin.sym} 1480 1000 0 0 {name=l187 sig_type=std_logic lab=vss}
T {keeper, about 2 MOhm: holds gate5 against leakage, and with the gate capacitance (about 0.3 pF) puts the vdd5 ripple pole near 300 kHz} 1480 1045 0 0 0.2 0.2 {}
