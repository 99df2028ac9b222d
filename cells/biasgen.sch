v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=iref}
C {ipin.sym} -600 -380 0 0 {name=pstby lab=stby}
C {opin.sym} -600 -360 0 0 {name=p2 lab=vbp}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=vbp_dac}
C {opin.sym} -600 -280 0 0 {name=p4 lab=vin_ref}
C {opin.sym} -600 -240 0 0 {name=p5 lab=out_ref}
C {opin.sym} -600 -200 0 0 {name=p6 lab=vcas}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=vss}
T {iref mirrors} -100 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -600 0 0 {name=MN0 L=2 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -630 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -120 -600 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} -80 -570 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -600 0 1 {name=l4 sig_type=std_logic lab=vss}
T {10 uA in} -40 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -600 0 0 {name=MN1 L=2 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -630 0 1 {name=l5 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 80 -600 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 -570 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -600 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=MN2 L=2 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=l9 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 280 -600 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 -570 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -600 0 1 {name=l12 sig_type=std_logic lab=vss}
T {10 uA ota tail, wide so it stays saturated under the pair, slews vbp at 2 V/us at start-up} 360 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -400 0 0 {name=MP0 L=2 W=8 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -370 0 1 {name=l13 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} -120 -400 0 0 {name=l14 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} -80 -430 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -400 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MP1 L=2 W=8 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -370 0 1 {name=l17 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 80 -400 0 0 {name=l18 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 120 -430 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -400 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {10 uA replica} 160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MP2 L=2 W=38 nf=38 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -370 0 1 {name=l21 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 280 -400 0 0 {name=l22 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} 320 -430 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -400 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {47.5 uA into a string of half the resistance, so out_ref and vin_ref settle within a microsecond of a wake} 360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -250 0 0 {name=MNCR L=0.5 W=5.7 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l25 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 280 -250 0 0 {name=l26 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 320 -220 0 1 {name=l27 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 320 -250 0 1 {name=l28 sig_type=std_logic lab=vss}
T {cascode gate one V_GS above out_ref, at the cascode density} 360 -260 0 0 0.2 0.2 {}
T {replica of the amplifier: tail at 1:20, a pair side at 1:10, a load at 10:1} 600 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=MRT L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -570 0 1 {name=l29 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 580 -600 0 0 {name=l30 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 620 -630 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -600 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {25 uA at the tail density} 660 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MRP L=0.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l33 sig_type=std_logic lab=drop}
C {lab_pin.sym} 580 -400 0 0 {name=l34 sig_type=std_logic lab=vin_ref}
C {lab_pin.sym} 620 -430 0 1 {name=l35 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 620 -400 0 1 {name=l36 sig_type=std_logic lab=rtail}
T {current density of a pair side} 660 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -400 0 0 {name=MRN L=0.5 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l37 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 880 -400 0 0 {name=l38 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 920 -370 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {density of the second stage, 7.1 uA/um} 960 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 -200 0 0 {name=RR1 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -230 0 1 {name=l41 sig_type=std_logic lab=drop}
C {lab_pin.sym} 600 -170 0 1 {name=l42 sig_type=std_logic lab=rdrop1}
C {lab_pin.sym} 580 -200 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 680 -200 0 0 {name=RR2 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 680 -230 0 1 {name=l44 sig_type=std_logic lab=rdrop1}
C {lab_pin.sym} 680 -170 0 1 {name=l45 sig_type=std_logic lab=rdrop2}
C {lab_pin.sym} 660 -200 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 760 -200 0 0 {name=RR3 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 760 -230 0 1 {name=l47 sig_type=std_logic lab=rdrop2}
C {lab_pin.sym} 760 -170 0 1 {name=l48 sig_type=std_logic lab=rdrop3}
C {lab_pin.sym} 740 -200 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 840 -200 0 0 {name=RR4 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -230 0 1 {name=l50 sig_type=std_logic lab=rdrop3}
C {lab_pin.sym} 840 -170 0 1 {name=l51 sig_type=std_logic lab=rdrop4}
C {lab_pin.sym} 820 -200 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 920 -200 0 0 {name=RR5 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 920 -230 0 1 {name=l53 sig_type=std_logic lab=rdrop4}
C {lab_pin.sym} 920 -170 0 1 {name=l54 sig_type=std_logic lab=rdrop5}
C {lab_pin.sym} 900 -200 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1000 -200 0 0 {name=RR6 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -230 0 1 {name=l56 sig_type=std_logic lab=rdrop5}
C {lab_pin.sym} 1000 -170 0 1 {name=l57 sig_type=std_logic lab=rdrop6}
C {lab_pin.sym} 980 -200 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1080 -200 0 0 {name=RR7 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -230 0 1 {name=l59 sig_type=std_logic lab=rdrop6}
C {lab_pin.sym} 1080 -170 0 1 {name=l60 sig_type=std_logic lab=rdrop7}
C {lab_pin.sym} 1060 -200 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1160 -200 0 0 {name=RR8 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1160 -230 0 1 {name=l62 sig_type=std_logic lab=rdrop7}
C {lab_pin.sym} 1160 -170 0 1 {name=l63 sig_type=std_logic lab=rdrop8}
C {lab_pin.sym} 1140 -200 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1240 -200 0 0 {name=RR9 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 -230 0 1 {name=l65 sig_type=std_logic lab=rdrop8}
C {lab_pin.sym} 1240 -170 0 1 {name=l66 sig_type=std_logic lab=rdrop9}
C {lab_pin.sym} 1220 -200 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1320 -200 0 0 {name=RR10 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -230 0 1 {name=l68 sig_type=std_logic lab=rdrop9}
C {lab_pin.sym} 1320 -170 0 1 {name=l69 sig_type=std_logic lab=rdrop10}
C {lab_pin.sym} 1300 -200 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 -200 0 0 {name=RR11 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -230 0 1 {name=l71 sig_type=std_logic lab=rdrop10}
C {lab_pin.sym} 1400 -170 0 1 {name=l72 sig_type=std_logic lab=rdrop11}
C {lab_pin.sym} 1380 -200 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1480 -200 0 0 {name=RR12 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 -230 0 1 {name=l74 sig_type=std_logic lab=rdrop11}
C {lab_pin.sym} 1480 -170 0 1 {name=l75 sig_type=std_logic lab=rdrop12}
C {lab_pin.sym} 1460 -200 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1560 -200 0 0 {name=RR13 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -230 0 1 {name=l77 sig_type=std_logic lab=rdrop12}
C {lab_pin.sym} 1560 -170 0 1 {name=l78 sig_type=std_logic lab=rdrop13}
C {lab_pin.sym} 1540 -200 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1640 -200 0 0 {name=RR14 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1640 -230 0 1 {name=l80 sig_type=std_logic lab=rdrop13}
C {lab_pin.sym} 1640 -170 0 1 {name=l81 sig_type=std_logic lab=rdrop14}
C {lab_pin.sym} 1620 -200 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1720 -200 0 0 {name=RR15 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1720 -230 0 1 {name=l83 sig_type=std_logic lab=rdrop14}
C {lab_pin.sym} 1720 -170 0 1 {name=l84 sig_type=std_logic lab=rdrop15}
C {lab_pin.sym} 1700 -200 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1800 -200 0 0 {name=RR16 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -230 0 1 {name=l86 sig_type=std_logic lab=rdrop15}
C {lab_pin.sym} 1800 -170 0 1 {name=l87 sig_type=std_logic lab=rdrop16}
C {lab_pin.sym} 1780 -200 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1880 -200 0 0 {name=RR17 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1880 -230 0 1 {name=l89 sig_type=std_logic lab=rdrop16}
C {lab_pin.sym} 1880 -170 0 1 {name=l90 sig_type=std_logic lab=rdrop17}
C {lab_pin.sym} 1860 -200 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1960 -200 0 0 {name=RR18 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1960 -230 0 1 {name=l92 sig_type=std_logic lab=rdrop17}
C {lab_pin.sym} 1960 -170 0 1 {name=l93 sig_type=std_logic lab=rdrop18}
C {lab_pin.sym} 1940 -200 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2040 -200 0 0 {name=RR19 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2040 -230 0 1 {name=l95 sig_type=std_logic lab=rdrop18}
C {lab_pin.sym} 2040 -170 0 1 {name=l96 sig_type=std_logic lab=rdrop19}
C {lab_pin.sym} 2020 -200 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2120 -200 0 0 {name=RR20 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 2120 -230 0 1 {name=l98 sig_type=std_logic lab=rdrop19}
C {lab_pin.sym} 2120 -170 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 -200 0 0 {name=l100 sig_type=std_logic lab=vss}
T {twenty load segments, 26 kOhm} 2160 -210 0 0 0.2 0.2 {}
T {loop amplifier: tail falls until half of it in the load equals V_GS} -100 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 100 0 0 {name=MA1 L=1 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=l101 sig_type=std_logic lab=ota_a}
C {lab_pin.sym} -120 100 0 0 {name=l102 sig_type=std_logic lab=drop}
C {lab_pin.sym} -80 130 0 1 {name=l103 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} -80 100 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=MA2 L=1 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l105 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 80 100 0 0 {name=l106 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 120 130 0 1 {name=l107 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 120 100 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=MA3 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -70 0 1 {name=l109 sig_type=std_logic lab=ota_a}
C {lab_pin.sym} -120 -100 0 0 {name=l110 sig_type=std_logic lab=ota_a}
C {lab_pin.sym} -80 -130 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -100 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MA4 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l113 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 80 -100 0 0 {name=l114 sig_type=std_logic lab=ota_a}
C {lab_pin.sym} 120 -130 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -100 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CBP model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l117 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 30 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {5 pF to vdd, so vdd ripple leaves the tail current alone; bottom plate on vdd} 340 -10 0 0 0.2 0.2 {}
T {reference string: 4 segments under vin_ref, 40 above it, so out_ref over vin_ref is 1 + Rf/Rg of the amplifier} -100 260 0 0 0.2 0.2 {}
T {both ratios are counts of like segments, so they hold over poly corners} -100 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} -100 400 0 0 {name=RS1 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -100 370 0 1 {name=l119 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} -100 430 0 1 {name=l120 sig_type=std_logic lab=string1}
C {lab_pin.sym} -120 400 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -20 400 0 0 {name=RS2 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -20 370 0 1 {name=l122 sig_type=std_logic lab=string1}
C {lab_pin.sym} -20 430 0 1 {name=l123 sig_type=std_logic lab=string2}
C {lab_pin.sym} -40 400 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 400 0 0 {name=RS3 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 60 370 0 1 {name=l125 sig_type=std_logic lab=string2}
C {lab_pin.sym} 60 430 0 1 {name=l126 sig_type=std_logic lab=string3}
C {lab_pin.sym} 40 400 0 0 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 140 400 0 0 {name=RS4 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 140 370 0 1 {name=l128 sig_type=std_logic lab=string3}
C {lab_pin.sym} 140 430 0 1 {name=l129 sig_type=std_logic lab=string4}
C {lab_pin.sym} 120 400 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 400 0 0 {name=RS5 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 220 370 0 1 {name=l131 sig_type=std_logic lab=string4}
C {lab_pin.sym} 220 430 0 1 {name=l132 sig_type=std_logic lab=string5}
C {lab_pin.sym} 200 400 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 400 0 0 {name=RS6 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 300 370 0 1 {name=l134 sig_type=std_logic lab=string5}
C {lab_pin.sym} 300 430 0 1 {name=l135 sig_type=std_logic lab=string6}
C {lab_pin.sym} 280 400 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 380 400 0 0 {name=RS7 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 380 370 0 1 {name=l137 sig_type=std_logic lab=string6}
C {lab_pin.sym} 380 430 0 1 {name=l138 sig_type=std_logic lab=string7}
C {lab_pin.sym} 360 400 0 0 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 460 400 0 0 {name=RS8 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 460 370 0 1 {name=l140 sig_type=std_logic lab=string7}
C {lab_pin.sym} 460 430 0 1 {name=l141 sig_type=std_logic lab=string8}
C {lab_pin.sym} 440 400 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 400 0 0 {name=RS9 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 540 370 0 1 {name=l143 sig_type=std_logic lab=string8}
C {lab_pin.sym} 540 430 0 1 {name=l144 sig_type=std_logic lab=string9}
C {lab_pin.sym} 520 400 0 0 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 620 400 0 0 {name=RS10 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 620 370 0 1 {name=l146 sig_type=std_logic lab=string9}
C {lab_pin.sym} 620 430 0 1 {name=l147 sig_type=std_logic lab=string10}
C {lab_pin.sym} 600 400 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 400 0 0 {name=RS11 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 700 370 0 1 {name=l149 sig_type=std_logic lab=string10}
C {lab_pin.sym} 700 430 0 1 {name=l150 sig_type=std_logic lab=string11}
C {lab_pin.sym} 680 400 0 0 {name=l151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 400 0 0 {name=RS12 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 780 370 0 1 {name=l152 sig_type=std_logic lab=string11}
C {lab_pin.sym} 780 430 0 1 {name=l153 sig_type=std_logic lab=string12}
C {lab_pin.sym} 760 400 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 860 400 0 0 {name=RS13 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 860 370 0 1 {name=l155 sig_type=std_logic lab=string12}
C {lab_pin.sym} 860 430 0 1 {name=l156 sig_type=std_logic lab=string13}
C {lab_pin.sym} 840 400 0 0 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 940 400 0 0 {name=RS14 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 940 370 0 1 {name=l158 sig_type=std_logic lab=string13}
C {lab_pin.sym} 940 430 0 1 {name=l159 sig_type=std_logic lab=string14}
C {lab_pin.sym} 920 400 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 400 0 0 {name=RS15 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 370 0 1 {name=l161 sig_type=std_logic lab=string14}
C {lab_pin.sym} 1020 430 0 1 {name=l162 sig_type=std_logic lab=string15}
C {lab_pin.sym} 1000 400 0 0 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1100 400 0 0 {name=RS16 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 370 0 1 {name=l164 sig_type=std_logic lab=string15}
C {lab_pin.sym} 1100 430 0 1 {name=l165 sig_type=std_logic lab=string16}
C {lab_pin.sym} 1080 400 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1180 400 0 0 {name=RS17 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1180 370 0 1 {name=l167 sig_type=std_logic lab=string16}
C {lab_pin.sym} 1180 430 0 1 {name=l168 sig_type=std_logic lab=string17}
C {lab_pin.sym} 1160 400 0 0 {name=l169 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1260 400 0 0 {name=RS18 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 370 0 1 {name=l170 sig_type=std_logic lab=string17}
C {lab_pin.sym} 1260 430 0 1 {name=l171 sig_type=std_logic lab=string18}
C {lab_pin.sym} 1240 400 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1340 400 0 0 {name=RS19 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1340 370 0 1 {name=l173 sig_type=std_logic lab=string18}
C {lab_pin.sym} 1340 430 0 1 {name=l174 sig_type=std_logic lab=string19}
C {lab_pin.sym} 1320 400 0 0 {name=l175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1420 400 0 0 {name=RS20 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1420 370 0 1 {name=l176 sig_type=std_logic lab=string19}
C {lab_pin.sym} 1420 430 0 1 {name=l177 sig_type=std_logic lab=string20}
C {lab_pin.sym} 1400 400 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 400 0 0 {name=RS21 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 370 0 1 {name=l179 sig_type=std_logic lab=string20}
C {lab_pin.sym} 1500 430 0 1 {name=l180 sig_type=std_logic lab=string21}
C {lab_pin.sym} 1480 400 0 0 {name=l181 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1580 400 0 0 {name=RS22 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1580 370 0 1 {name=l182 sig_type=std_logic lab=string21}
C {lab_pin.sym} 1580 430 0 1 {name=l183 sig_type=std_logic lab=string22}
C {lab_pin.sym} 1560 400 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1660 400 0 0 {name=RS23 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1660 370 0 1 {name=l185 sig_type=std_logic lab=string22}
C {lab_pin.sym} 1660 430 0 1 {name=l186 sig_type=std_logic lab=string23}
C {lab_pin.sym} 1640 400 0 0 {name=l187 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1740 400 0 0 {name=RS24 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1740 370 0 1 {name=l188 sig_type=std_logic lab=string23}
C {lab_pin.sym} 1740 430 0 1 {name=l189 sig_type=std_logic lab=string24}
C {lab_pin.sym} 1720 400 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1820 400 0 0 {name=RS25 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 370 0 1 {name=l191 sig_type=std_logic lab=string24}
C {lab_pin.sym} 1820 430 0 1 {name=l192 sig_type=std_logic lab=string25}
C {lab_pin.sym} 1800 400 0 0 {name=l193 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -100 520 0 0 {name=RS26 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -100 490 0 1 {name=l194 sig_type=std_logic lab=string25}
C {lab_pin.sym} -100 550 0 1 {name=l195 sig_type=std_logic lab=string26}
C {lab_pin.sym} -120 520 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -20 520 0 0 {name=RS27 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -20 490 0 1 {name=l197 sig_type=std_logic lab=string26}
C {lab_pin.sym} -20 550 0 1 {name=l198 sig_type=std_logic lab=string27}
C {lab_pin.sym} -40 520 0 0 {name=l199 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 60 520 0 0 {name=RS28 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 60 490 0 1 {name=l200 sig_type=std_logic lab=string27}
C {lab_pin.sym} 60 550 0 1 {name=l201 sig_type=std_logic lab=string28}
C {lab_pin.sym} 40 520 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 140 520 0 0 {name=RS29 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 140 490 0 1 {name=l203 sig_type=std_logic lab=string28}
C {lab_pin.sym} 140 550 0 1 {name=l204 sig_type=std_logic lab=string29}
C {lab_pin.sym} 120 520 0 0 {name=l205 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 220 520 0 0 {name=RS30 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 220 490 0 1 {name=l206 sig_type=std_logic lab=string29}
C {lab_pin.sym} 220 550 0 1 {name=l207 sig_type=std_logic lab=string30}
C {lab_pin.sym} 200 520 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 520 0 0 {name=RS31 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 300 490 0 1 {name=l209 sig_type=std_logic lab=string30}
C {lab_pin.sym} 300 550 0 1 {name=l210 sig_type=std_logic lab=string31}
C {lab_pin.sym} 280 520 0 0 {name=l211 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 380 520 0 0 {name=RS32 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 380 490 0 1 {name=l212 sig_type=std_logic lab=string31}
C {lab_pin.sym} 380 550 0 1 {name=l213 sig_type=std_logic lab=string32}
C {lab_pin.sym} 360 520 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 460 520 0 0 {name=RS33 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 460 490 0 1 {name=l215 sig_type=std_logic lab=string32}
C {lab_pin.sym} 460 550 0 1 {name=l216 sig_type=std_logic lab=string33}
C {lab_pin.sym} 440 520 0 0 {name=l217 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 540 520 0 0 {name=RS34 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 540 490 0 1 {name=l218 sig_type=std_logic lab=string33}
C {lab_pin.sym} 540 550 0 1 {name=l219 sig_type=std_logic lab=string34}
C {lab_pin.sym} 520 520 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 620 520 0 0 {name=RS35 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 620 490 0 1 {name=l221 sig_type=std_logic lab=string34}
C {lab_pin.sym} 620 550 0 1 {name=l222 sig_type=std_logic lab=string35}
C {lab_pin.sym} 600 520 0 0 {name=l223 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 520 0 0 {name=RS36 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 700 490 0 1 {name=l224 sig_type=std_logic lab=string35}
C {lab_pin.sym} 700 550 0 1 {name=l225 sig_type=std_logic lab=string36}
C {lab_pin.sym} 680 520 0 0 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 780 520 0 0 {name=RS37 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 780 490 0 1 {name=l227 sig_type=std_logic lab=string36}
C {lab_pin.sym} 780 550 0 1 {name=l228 sig_type=std_logic lab=string37}
C {lab_pin.sym} 760 520 0 0 {name=l229 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 860 520 0 0 {name=RS38 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 860 490 0 1 {name=l230 sig_type=std_logic lab=string37}
C {lab_pin.sym} 860 550 0 1 {name=l231 sig_type=std_logic lab=string38}
C {lab_pin.sym} 840 520 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 940 520 0 0 {name=RS39 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 940 490 0 1 {name=l233 sig_type=std_logic lab=string38}
C {lab_pin.sym} 940 550 0 1 {name=l234 sig_type=std_logic lab=string39}
C {lab_pin.sym} 920 520 0 0 {name=l235 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 520 0 0 {name=RS40 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 490 0 1 {name=l236 sig_type=std_logic lab=string39}
C {lab_pin.sym} 1020 550 0 1 {name=l237 sig_type=std_logic lab=vin_ref}
C {lab_pin.sym} 1000 520 0 0 {name=l238 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1740 520 0 0 {name=RS49 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1740 490 0 1 {name=l263 sig_type=std_logic lab=vin_ref}
C {lab_pin.sym} 1740 550 0 1 {name=l264 sig_type=std_logic lab=string49}
C {lab_pin.sym} 1720 520 0 0 {name=l265 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1820 520 0 0 {name=RS50 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 490 0 1 {name=l266 sig_type=std_logic lab=string49}
C {lab_pin.sym} 1820 550 0 1 {name=l267 sig_type=std_logic lab=string50}
C {lab_pin.sym} 1800 520 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -100 640 0 0 {name=RS51 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -100 610 0 1 {name=l269 sig_type=std_logic lab=string50}
C {lab_pin.sym} -100 670 0 1 {name=l270 sig_type=std_logic lab=string51}
C {lab_pin.sym} -120 640 0 0 {name=l271 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} -20 640 0 0 {name=RS52 L=3.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} -20 610 0 1 {name=l272 sig_type=std_logic lab=string51}
C {lab_pin.sym} -20 670 0 1 {name=l273 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 640 0 0 {name=l274 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 700 0 0 {name=CREF model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 670 0 1 {name=l275 sig_type=std_logic lab=vin_ref}
C {lab_pin.sym} 300 730 0 1 {name=l276 sig_type=std_logic lab=vss}
T {13 pF, absorbs the pad charge when the switch closes} 340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 700 0 0 {name=CORF model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 670 0 1 {name=l277 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 500 730 0 1 {name=l278 sig_type=std_logic lab=vss}
T {10 pF, near the 10 pF on out, so comparator kickback moves both alike} 540 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -500 0 0 {name=MRD L=5.1 W=7.09 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -470 0 1 {name=l279 sig_type=std_logic lab=drop}
C {lab_pin.sym} 580 -500 0 0 {name=l280 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 620 -530 0 1 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -500 0 1 {name=l282 sig_type=std_logic lab=vdd}
T {the trim DAC's share of one load at 1:10, 1.575 units, so the DAC current does not raise the second stage} 660 -510 0 0 0.2 0.2 {}
T {standby: every branch off, each node tied to a rail or its own diode} -100 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 960 0 0 {name=MSBP L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 990 0 1 {name=l283 sig_type=std_logic lab=stby_b}
C {lab_pin.sym} -120 960 0 0 {name=l284 sig_type=std_logic lab=stby}
C {lab_pin.sym} -80 930 0 1 {name=l285 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 960 0 1 {name=l286 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 1060 0 0 {name=MSBN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 1030 0 1 {name=l287 sig_type=std_logic lab=stby_b}
C {lab_pin.sym} -120 1060 0 0 {name=l288 sig_type=std_logic lab=stby}
C {lab_pin.sym} -80 1090 0 1 {name=l289 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 1060 0 1 {name=l290 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1060 0 0 {name=MSI L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l291 sig_type=std_logic lab=iref}
C {lab_pin.sym} 180 1060 0 0 {name=l292 sig_type=std_logic lab=stby}
C {lab_pin.sym} 220 1090 0 1 {name=l293 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1060 0 1 {name=l294 sig_type=std_logic lab=vss}
T {sinks the reference current at about 10 mV, so every mirror gate sits near vss} 260 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=MSV L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 990 0 1 {name=l295 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 960 0 0 {name=l296 sig_type=std_logic lab=stby_b}
C {lab_pin.sym} 220 930 0 1 {name=l297 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 960 0 1 {name=l298 sig_type=std_logic lab=vdd}
T {tail, trim units and replica off} 260 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1060 0 0 {name=MSC L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1030 0 1 {name=l299 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 780 1060 0 0 {name=l300 sig_type=std_logic lab=stby}
C {lab_pin.sym} 820 1090 0 1 {name=l301 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1060 0 1 {name=l302 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1060 0 0 {name=MST L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1030 0 1 {name=l303 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 1080 1060 0 0 {name=l304 sig_type=std_logic lab=stby}
C {lab_pin.sym} 1120 1090 0 1 {name=l305 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1060 0 1 {name=l306 sig_type=std_logic lab=vss}
