v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=iref}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=stby}
C {opin.sym} -600 -360 0 0 {name=p3 lab=vbp}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=vbp_dac}
C {opin.sym} -600 -320 0 0 {name=p5 lab=vin_ref}
C {opin.sym} -600 -300 0 0 {name=p6 lab=out_ref}
C {opin.sym} -600 -280 0 0 {name=p7 lab=vcas}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=vss}
T {iref mirrors} -100 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -600 0 0 {name=MN0 L=2 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -630 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -120 -600 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} -80 -570 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -600 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -600 0 0 {name=MN1 L=2 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -630 0 1 {name=l5 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 80 -600 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 -570 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -600 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=MN2 L=2 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=l9 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 280 -600 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 -570 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -600 0 1 {name=l12 sig_type=std_logic lab=vss}
T {10 uA loop amplifier tail} 340 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -400 0 0 {name=MP0 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -430 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -400 0 0 {name=l14 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} -80 -370 0 1 {name=l15 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} -80 -400 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MP1 L=2 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -400 0 0 {name=l18 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 120 -370 0 1 {name=l19 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 120 -400 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {40 uA for the V_GS replica} 140 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MP2 L=2 W=40 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l22 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 320 -370 0 1 {name=l23 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 320 -400 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {50 uA into the string} 340 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -250 0 0 {name=MNCR L=0.5 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l25 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 280 -250 0 0 {name=l26 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 320 -220 0 1 {name=l27 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 320 -250 0 1 {name=l28 sig_type=std_logic lab=vss}
T {cascode gate one V_GS above out_ref, at the cascode density} 340 -260 0 0 0.2 0.2 {}
T {replica of the amplifier, tail at 1:20, a pair side at 1:8 and a load at 10:1, each drawn as the unit it copies} 600 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=MRT L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -600 0 0 {name=l30 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 620 -570 0 1 {name=l31 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 620 -600 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -500 0 0 {name=MRD L=5.1 W=7.09 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -500 0 0 {name=l34 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 620 -470 0 1 {name=l35 sig_type=std_logic lab=drop}
C {lab_pin.sym} 620 -500 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {the trim DAC share of one load at 1:10, 1.575 units} 640 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MRP L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l37 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 580 -400 0 0 {name=l38 sig_type=std_logic lab=vin_ref}
C {lab_pin.sym} 620 -370 0 1 {name=l39 sig_type=std_logic lab=drop}
C {lab_pin.sym} 620 -400 0 1 {name=l40 sig_type=std_logic lab=rtail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -400 0 0 {name=MRN L=0.5 W=5.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l41 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 880 -400 0 0 {name=l42 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 920 -370 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {one second stage finger at its density, 7 uA/um} 940 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 -200 0 0 {name=RR1 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -230 0 1 {name=l45 sig_type=std_logic lab=drop}
C {lab_pin.sym} 600 -170 0 1 {name=l46 sig_type=std_logic lab=rdrop1}
C {lab_pin.sym} 580 -200 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 680 -200 0 0 {name=RR2 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 680 -230 0 1 {name=l48 sig_type=std_logic lab=rdrop1}
C {lab_pin.sym} 680 -170 0 1 {name=l49 sig_type=std_logic lab=rdrop2}
C {lab_pin.sym} 660 -200 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 760 -200 0 0 {name=RR3 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 760 -230 0 1 {name=l51 sig_type=std_logic lab=rdrop2}
C {lab_pin.sym} 760 -170 0 1 {name=l52 sig_type=std_logic lab=rdrop3}
C {lab_pin.sym} 740 -200 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 840 -200 0 0 {name=RR4 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -230 0 1 {name=l54 sig_type=std_logic lab=rdrop3}
C {lab_pin.sym} 840 -170 0 1 {name=l55 sig_type=std_logic lab=rdrop4}
C {lab_pin.sym} 820 -200 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 920 -200 0 0 {name=RR5 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 920 -230 0 1 {name=l57 sig_type=std_logic lab=rdrop4}
C {lab_pin.sym} 920 -170 0 1 {name=l58 sig_type=std_logic lab=rdrop5}
C {lab_pin.sym} 900 -200 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1000 -200 0 0 {name=RR6 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -230 0 1 {name=l60 sig_type=std_logic lab=rdrop5}
C {lab_pin.sym} 1000 -170 0 1 {name=l61 sig_type=std_logic lab=rdrop6}
C {lab_pin.sym} 980 -200 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1080 -200 0 0 {name=RR7 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -230 0 1 {name=l63 sig_type=std_logic lab=rdrop6}
C {lab_pin.sym} 1080 -170 0 1 {name=l64 sig_type=std_logic lab=rdrop7}
C {lab_pin.sym} 1060 -200 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1160 -200 0 0 {name=RR8 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1160 -230 0 1 {name=l66 sig_type=std_logic lab=rdrop7}
C {lab_pin.sym} 1160 -170 0 1 {name=l67 sig_type=std_logic lab=rdrop8}
C {lab_pin.sym} 1140 -200 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1240 -200 0 0 {name=RR9 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 -230 0 1 {name=l69 sig_type=std_logic lab=rdrop8}
C {lab_pin.sym} 1240 -170 0 1 {name=l70 sig_type=std_logic lab=rdrop9}
C {lab_pin.sym} 1220 -200 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1320 -200 0 0 {name=RR10 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -230 0 1 {name=l72 sig_type=std_logic lab=rdrop9}
C {lab_pin.sym} 1320 -170 0 1 {name=l73 sig_type=std_logic lab=rdrop10}
C {lab_pin.sym} 1300 -200 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 -200 0 0 {name=RR11 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -230 0 1 {name=l75 sig_type=std_logic lab=rdrop10}
C {lab_pin.sym} 1400 -170 0 1 {name=l76 sig_type=std_logic lab=rdrop11}
C {lab_pin.sym} 1380 -200 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1480 -200 0 0 {name=RR12 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 -230 0 1 {name=l78 sig_type=std_logic lab=rdrop11}
C {lab_pin.sym} 1480 -170 0 1 {name=l79 sig_type=std_logic lab=rdrop12}
C {lab_pin.sym} 1460 -200 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1560 -200 0 0 {name=RR13 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -230 0 1 {name=l81 sig_type=std_logic lab=rdrop12}
C {lab_pin.sym} 1560 -170 0 1 {name=l82 sig_type=std_logic lab=rdrop13}
C {lab_pin.sym} 1540 -200 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1640 -200 0 0 {name=RR14 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 -230 0 1 {name=l84 sig_type=std_logic lab=rdrop13}
C {lab_pin.sym} 1640 -170 0 1 {name=l85 sig_type=std_logic lab=rdrop14}
C {lab_pin.sym} 1620 -200 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1720 -200 0 0 {name=RR15 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1720 -230 0 1 {name=l87 sig_type=std_logic lab=rdrop14}
C {lab_pin.sym} 1720 -170 0 1 {name=l88 sig_type=std_logic lab=rdrop15}
C {lab_pin.sym} 1700 -200 0 0 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1800 -200 0 0 {name=RR16 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -230 0 1 {name=l90 sig_type=std_logic lab=rdrop15}
C {lab_pin.sym} 1800 -170 0 1 {name=l91 sig_type=std_logic lab=rdrop16}
C {lab_pin.sym} 1780 -200 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1880 -200 0 0 {name=RR17 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1880 -230 0 1 {name=l93 sig_type=std_logic lab=rdrop16}
C {lab_pin.sym} 1880 -170 0 1 {name=l94 sig_type=std_logic lab=rdrop17}
C {lab_pin.sym} 1860 -200 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1960 -200 0 0 {name=RR18 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1960 -230 0 1 {name=l96 sig_type=std_logic lab=rdrop17}
C {lab_pin.sym} 1960 -170 0 1 {name=l97 sig_type=std_logic lab=rdrop18}
C {lab_pin.sym} 1940 -200 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2040 -200 0 0 {name=RR19 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2040 -230 0 1 {name=l99 sig_type=std_logic lab=rdrop18}
C {lab_pin.sym} 2040 -170 0 1 {name=l100 sig_type=std_logic lab=rdrop19}
C {lab_pin.sym} 2020 -200 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2120 -200 0 0 {name=RR20 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2120 -230 0 1 {name=l102 sig_type=std_logic lab=rdrop19}
C {lab_pin.sym} 2120 -170 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 -200 0 0 {name=l104 sig_type=std_logic lab=vss}
T {loop amplifier, which lowers the tail until the replica drop equals V_GS} -100 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 100 0 0 {name=MA1 L=1 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=l105 sig_type=std_logic lab=ota_a}
C {lab_pin.sym} -120 100 0 0 {name=l106 sig_type=std_logic lab=drop}
C {lab_pin.sym} -80 130 0 1 {name=l107 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} -80 100 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=MA2 L=1 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l109 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 80 100 0 0 {name=l110 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 120 130 0 1 {name=l111 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 120 100 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=MA3 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -100 0 0 {name=l114 sig_type=std_logic lab=ota_a}
C {lab_pin.sym} -80 -70 0 1 {name=l115 sig_type=std_logic lab=ota_a}
C {lab_pin.sym} -80 -100 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MA4 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -100 0 0 {name=l118 sig_type=std_logic lab=ota_a}
C {lab_pin.sym} 120 -70 0 1 {name=l119 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 -100 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {no capacitor on vbp, because the tail and the trim units hold it to vdd} 300 -10 0 0 0.2 0.2 {}
T {reference string of eleven units, one under vin_ref, so out_ref over vin_ref is 1 + Rf/Rg of the amplifier} -100 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -100 400 0 0 {name=RS1 L=2.79 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -100 370 0 1 {name=l121 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} -100 430 0 1 {name=l122 sig_type=std_logic lab=string1}
C {lab_pin.sym} -120 400 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -20 400 0 0 {name=RS2 L=2.79 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -20 370 0 1 {name=l124 sig_type=std_logic lab=string1}
C {lab_pin.sym} -20 430 0 1 {name=l125 sig_type=std_logic lab=string2}
C {lab_pin.sym} -40 400 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 60 400 0 0 {name=RS3 L=2.79 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 60 370 0 1 {name=l127 sig_type=std_logic lab=string2}
C {lab_pin.sym} 60 430 0 1 {name=l128 sig_type=std_logic lab=string3}
C {lab_pin.sym} 40 400 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 140 400 0 0 {name=RS4 L=2.79 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 140 370 0 1 {name=l130 sig_type=std_logic lab=string3}
C {lab_pin.sym} 140 430 0 1 {name=l131 sig_type=std_logic lab=string4}
C {lab_pin.sym} 120 400 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 220 400 0 0 {name=RS5 L=2.79 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 220 370 0 1 {name=l133 sig_type=std_logic lab=string4}
C {lab_pin.sym} 220 430 0 1 {name=l134 sig_type=std_logic lab=string5}
C {lab_pin.sym} 200 400 0 0 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 400 0 0 {name=RS6 L=2.79 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 370 0 1 {name=l136 sig_type=std_logic lab=string5}
C {lab_pin.sym} 300 430 0 1 {name=l137 sig_type=std_logic lab=string6}
C {lab_pin.sym} 280 400 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 380 400 0 0 {name=RS7 L=2.79 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 380 370 0 1 {name=l139 sig_type=std_logic lab=string6}
C {lab_pin.sym} 380 430 0 1 {name=l140 sig_type=std_logic lab=string7}
C {lab_pin.sym} 360 400 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 460 400 0 0 {name=RS8 L=2.79 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 460 370 0 1 {name=l142 sig_type=std_logic lab=string7}
C {lab_pin.sym} 460 430 0 1 {name=l143 sig_type=std_logic lab=string8}
C {lab_pin.sym} 440 400 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 540 400 0 0 {name=RS9 L=2.79 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 540 370 0 1 {name=l145 sig_type=std_logic lab=string8}
C {lab_pin.sym} 540 430 0 1 {name=l146 sig_type=std_logic lab=string9}
C {lab_pin.sym} 520 400 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 620 400 0 0 {name=RS10 L=2.79 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 620 370 0 1 {name=l148 sig_type=std_logic lab=string9}
C {lab_pin.sym} 620 430 0 1 {name=l149 sig_type=std_logic lab=vin_ref}
C {lab_pin.sym} 600 400 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 400 0 0 {name=RS11 L=2.79 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 700 370 0 1 {name=l151 sig_type=std_logic lab=vin_ref}
C {lab_pin.sym} 700 430 0 1 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 400 0 0 {name=l153 sig_type=std_logic lab=vss}
T {decoupling by mim over the devices with the bottom plates on vss, and by a pfet in accumulation on out_ref} -100 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 700 0 0 {name=CORF1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 670 0 1 {name=l154 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} -100 730 0 1 {name=l155 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CORF2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 1 {name=l156 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 0 730 0 1 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 700 0 0 {name=CVC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 670 0 1 {name=l158 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 200 730 0 1 {name=l159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 700 0 0 {name=CVG model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 670 0 1 {name=l160 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 300 730 0 1 {name=l161 sig_type=std_logic lab=vss}
T {vcas and vgs float while pmirror falls at a wake, and the gate-drain charge of MP2 and MP1 would pull them below vss} 100 780 0 0 0.2 0.2 {}
T {vin_ref has no capacitor, because its 0.87 kOhm source settles the pad charge within nanoseconds, long before the clamp opens} 100 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MCO L=8 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 700 0 0 {name=l163 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 420 730 0 1 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 700 0 1 {name=l165 sig_type=std_logic lab=vss}
T {well, source and drain on vss, so the gate on out_ref accumulates the well. With the mim, out_ref carries about 8 pF, near the 10 pF on out, so comparator kickback moves both alike} 440 690 0 0 0.2 0.2 {}
T {standby turns every branch off and ties each node to a rail or its own diode} -100 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 960 0 0 {name=MSBP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 930 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 960 0 0 {name=l167 sig_type=std_logic lab=stby}
C {lab_pin.sym} -80 990 0 1 {name=l168 sig_type=std_logic lab=stby_b}
C {lab_pin.sym} -80 960 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 1060 0 0 {name=MSBN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1030 0 1 {name=l170 sig_type=std_logic lab=stby_b}
C {lab_pin.sym} -120 1060 0 0 {name=l171 sig_type=std_logic lab=stby}
C {lab_pin.sym} -80 1090 0 1 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 1060 0 1 {name=l173 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1060 0 0 {name=MSI L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l174 sig_type=std_logic lab=iref}
C {lab_pin.sym} 180 1060 0 0 {name=l175 sig_type=std_logic lab=stby}
C {lab_pin.sym} 220 1090 0 1 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1060 0 1 {name=l177 sig_type=std_logic lab=vss}
T {sinks the reference current at about 10 mV, so every mirror gate sits near vss} 240 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=MSV L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 930 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 960 0 0 {name=l179 sig_type=std_logic lab=stby_b}
C {lab_pin.sym} 220 990 0 1 {name=l180 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 960 0 1 {name=l181 sig_type=std_logic lab=vdd}
T {tail, trim units and replica off} 240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1060 0 0 {name=MSC L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1030 0 1 {name=l182 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 780 1060 0 0 {name=l183 sig_type=std_logic lab=stby}
C {lab_pin.sym} 820 1090 0 1 {name=l184 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1060 0 1 {name=l185 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1060 0 0 {name=MST L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1030 0 1 {name=l186 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 1080 1060 0 0 {name=l187 sig_type=std_logic lab=stby}
C {lab_pin.sym} 1120 1090 0 1 {name=l188 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1060 0 1 {name=l189 sig_type=std_logic lab=vss}
