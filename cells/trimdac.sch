v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=trim4}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=trim3}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=trim2}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=trim1}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=trim0}
C {ipin.sym} -400 -20 0 0 {name=ptrimh lab=trimh}
C {ipin.sym} -400 0 0 0 {name=p6 lab=vbp_dac}
C {opin.sym} -400 40 0 0 {name=p7 lab=trim_a}
C {opin.sym} -400 80 0 0 {name=p8 lab=trim_b}
C {iopin.sym} -400 120 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p10 lab=vss}
T {bit 4, 16 units} -100 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MU1 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=steer4}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=MU2 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l5 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 80 0 0 0 {name=l6 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 120 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MU3 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l9 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 220 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MU4 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l13 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 320 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MU5 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l17 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 420 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MU6 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l21 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 480 0 0 0 {name=l22 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 520 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MU7 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l25 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 620 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MU8 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l29 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 680 0 0 0 {name=l30 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 720 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MU9 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l33 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 780 0 0 0 {name=l34 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 820 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MU10 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l37 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 880 0 0 0 {name=l38 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 920 -30 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MU11 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l41 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 980 0 0 0 {name=l42 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1020 -30 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=MU12 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l45 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 1080 0 0 0 {name=l46 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1120 -30 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MU13 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l49 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 1180 0 0 0 {name=l50 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1220 -30 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MU14 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l53 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 1280 0 0 0 {name=l54 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1320 -30 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MU15 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l57 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 1380 0 0 0 {name=l58 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1420 -30 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MU16 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l61 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 1480 0 0 0 {name=l62 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1520 -30 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MA4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l65 sig_type=std_logic lab=trim_a}
C {lab_pin.sym} 1780 0 0 0 {name=l66 sig_type=std_logic lab=trim4_inv}
C {lab_pin.sym} 1820 -30 0 1 {name=l67 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 1820 0 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1950 0 0 0 {name=MB4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 30 0 1 {name=l69 sig_type=std_logic lab=trim_b}
C {lab_pin.sym} 1930 0 0 0 {name=l70 sig_type=std_logic lab=trim4_buf}
C {lab_pin.sym} 1970 -30 0 1 {name=l71 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 1970 0 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 2200 0 0 0 {name=xinv4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2160 0 0 0 {name=l73 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 2240 0 0 1 {name=l74 sig_type=std_logic lab=trim4_inv}
C {sky130_stdcells/inv_1.sym} 2350 0 0 0 {name=xbuf4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2310 0 0 0 {name=l75 sig_type=std_logic lab=trim4_inv}
C {lab_pin.sym} 2390 0 0 1 {name=l76 sig_type=std_logic lab=trim4_buf}
T {bit 3, 8 units} -100 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MU17 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l77 sig_type=std_logic lab=steer3}
C {lab_pin.sym} -20 300 0 0 {name=l78 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 20 270 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 300 0 0 {name=MU18 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 330 0 1 {name=l81 sig_type=std_logic lab=steer3}
C {lab_pin.sym} 80 300 0 0 {name=l82 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 120 270 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 300 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MU19 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l85 sig_type=std_logic lab=steer3}
C {lab_pin.sym} 180 300 0 0 {name=l86 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 220 270 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 300 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=MU20 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l89 sig_type=std_logic lab=steer3}
C {lab_pin.sym} 280 300 0 0 {name=l90 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 320 270 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 300 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MU21 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l93 sig_type=std_logic lab=steer3}
C {lab_pin.sym} 380 300 0 0 {name=l94 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 420 270 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 300 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 300 0 0 {name=MU22 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 330 0 1 {name=l97 sig_type=std_logic lab=steer3}
C {lab_pin.sym} 480 300 0 0 {name=l98 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 520 270 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 300 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MU23 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l101 sig_type=std_logic lab=steer3}
C {lab_pin.sym} 580 300 0 0 {name=l102 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 620 270 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 300 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 300 0 0 {name=MU24 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l105 sig_type=std_logic lab=steer3}
C {lab_pin.sym} 680 300 0 0 {name=l106 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 720 270 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 300 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MA3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 330 0 1 {name=l109 sig_type=std_logic lab=trim_a}
C {lab_pin.sym} 1780 300 0 0 {name=l110 sig_type=std_logic lab=trim3_inv}
C {lab_pin.sym} 1820 270 0 1 {name=l111 sig_type=std_logic lab=steer3}
C {lab_pin.sym} 1820 300 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1950 300 0 0 {name=MB3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 330 0 1 {name=l113 sig_type=std_logic lab=trim_b}
C {lab_pin.sym} 1930 300 0 0 {name=l114 sig_type=std_logic lab=trim3_buf}
C {lab_pin.sym} 1970 270 0 1 {name=l115 sig_type=std_logic lab=steer3}
C {lab_pin.sym} 1970 300 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 2200 300 0 0 {name=xinv3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2160 300 0 0 {name=l117 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 2240 300 0 1 {name=l118 sig_type=std_logic lab=trim3_inv}
C {sky130_stdcells/inv_1.sym} 2350 300 0 0 {name=xbuf3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2310 300 0 0 {name=l119 sig_type=std_logic lab=trim3_inv}
C {lab_pin.sym} 2390 300 0 1 {name=l120 sig_type=std_logic lab=trim3_buf}
T {bit 2, 4 units} -100 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MU25 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l121 sig_type=std_logic lab=steer2}
C {lab_pin.sym} -20 600 0 0 {name=l122 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 20 570 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 600 0 0 {name=MU26 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 630 0 1 {name=l125 sig_type=std_logic lab=steer2}
C {lab_pin.sym} 80 600 0 0 {name=l126 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 120 570 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 600 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=MU27 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l129 sig_type=std_logic lab=steer2}
C {lab_pin.sym} 180 600 0 0 {name=l130 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 220 570 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 600 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MU28 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l133 sig_type=std_logic lab=steer2}
C {lab_pin.sym} 280 600 0 0 {name=l134 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 320 570 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 600 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MA2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l137 sig_type=std_logic lab=trim_a}
C {lab_pin.sym} 1780 600 0 0 {name=l138 sig_type=std_logic lab=trim2_inv}
C {lab_pin.sym} 1820 570 0 1 {name=l139 sig_type=std_logic lab=steer2}
C {lab_pin.sym} 1820 600 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1950 600 0 0 {name=MB2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 630 0 1 {name=l141 sig_type=std_logic lab=trim_b}
C {lab_pin.sym} 1930 600 0 0 {name=l142 sig_type=std_logic lab=trim2_buf}
C {lab_pin.sym} 1970 570 0 1 {name=l143 sig_type=std_logic lab=steer2}
C {lab_pin.sym} 1970 600 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 2200 600 0 0 {name=xinv2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2160 600 0 0 {name=l145 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2240 600 0 1 {name=l146 sig_type=std_logic lab=trim2_inv}
C {sky130_stdcells/inv_1.sym} 2350 600 0 0 {name=xbuf2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2310 600 0 0 {name=l147 sig_type=std_logic lab=trim2_inv}
C {lab_pin.sym} 2390 600 0 1 {name=l148 sig_type=std_logic lab=trim2_buf}
T {bit 1, 2 units} -100 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MU29 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l149 sig_type=std_logic lab=steer1}
C {lab_pin.sym} -20 900 0 0 {name=l150 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 20 870 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 900 0 0 {name=MU30 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 930 0 1 {name=l153 sig_type=std_logic lab=steer1}
C {lab_pin.sym} 80 900 0 0 {name=l154 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 120 870 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 900 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MA1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l157 sig_type=std_logic lab=trim_a}
C {lab_pin.sym} 1780 900 0 0 {name=l158 sig_type=std_logic lab=trim1_inv}
C {lab_pin.sym} 1820 870 0 1 {name=l159 sig_type=std_logic lab=steer1}
C {lab_pin.sym} 1820 900 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1950 900 0 0 {name=MB1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 930 0 1 {name=l161 sig_type=std_logic lab=trim_b}
C {lab_pin.sym} 1930 900 0 0 {name=l162 sig_type=std_logic lab=trim1_buf}
C {lab_pin.sym} 1970 870 0 1 {name=l163 sig_type=std_logic lab=steer1}
C {lab_pin.sym} 1970 900 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 2200 900 0 0 {name=xinv1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2160 900 0 0 {name=l165 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 2240 900 0 1 {name=l166 sig_type=std_logic lab=trim1_inv}
C {sky130_stdcells/inv_1.sym} 2350 900 0 0 {name=xbuf1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2310 900 0 0 {name=l167 sig_type=std_logic lab=trim1_inv}
C {lab_pin.sym} 2390 900 0 1 {name=l168 sig_type=std_logic lab=trim1_buf}
T {bit 0, 1 units} -100 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MU31 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l169 sig_type=std_logic lab=steer0}
C {lab_pin.sym} -20 1200 0 0 {name=l170 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 20 1170 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MA0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 1 {name=l173 sig_type=std_logic lab=trim_a}
C {lab_pin.sym} 1780 1200 0 0 {name=l174 sig_type=std_logic lab=trim0_inv}
C {lab_pin.sym} 1820 1170 0 1 {name=l175 sig_type=std_logic lab=steer0}
C {lab_pin.sym} 1820 1200 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1950 1200 0 0 {name=MB0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 1230 0 1 {name=l177 sig_type=std_logic lab=trim_b}
C {lab_pin.sym} 1930 1200 0 0 {name=l178 sig_type=std_logic lab=trim0_buf}
C {lab_pin.sym} 1970 1170 0 1 {name=l179 sig_type=std_logic lab=steer0}
C {lab_pin.sym} 1970 1200 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 2200 1200 0 0 {name=xinv0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2160 1200 0 0 {name=l181 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 2240 1200 0 1 {name=l182 sig_type=std_logic lab=trim0_inv}
C {sky130_stdcells/inv_1.sym} 2350 1200 0 0 {name=xbuf0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2310 1200 0 0 {name=l183 sig_type=std_logic lab=trim0_inv}
C {lab_pin.sym} 2390 1200 0 1 {name=l184 sig_type=std_logic lab=trim0_buf}
T {half unit: two units in series, into trim_b while trimh is low} -100 1380 0 0 0.2 0.2 {}
T {stacked rather than narrowed, so it keeps the units' width and edges and tracks them} -100 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MH1 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l185 sig_type=std_logic lab=half}
C {lab_pin.sym} -20 1500 0 0 {name=l186 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 20 1470 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1500 0 0 {name=MH2 L=5.1 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1530 0 1 {name=l189 sig_type=std_logic lab=steerh}
C {lab_pin.sym} 80 1500 0 0 {name=l190 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 120 1470 0 1 {name=l191 sig_type=std_logic lab=half}
C {lab_pin.sym} 120 1500 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1950 1500 0 0 {name=MBH L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 1530 0 1 {name=l193 sig_type=std_logic lab=trim_b}
C {lab_pin.sym} 1930 1500 0 0 {name=l194 sig_type=std_logic lab=trimh_buf}
C {lab_pin.sym} 1970 1470 0 1 {name=l195 sig_type=std_logic lab=steerh}
C {lab_pin.sym} 1970 1500 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {moved to trim_a, it shifts the differential current by one unit, half a code step} 1700 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=MAH L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 1 {name=l197 sig_type=std_logic lab=trim_a}
C {lab_pin.sym} 1780 1500 0 0 {name=l198 sig_type=std_logic lab=trimh_inv}
C {lab_pin.sym} 1820 1470 0 1 {name=l199 sig_type=std_logic lab=steerh}
C {lab_pin.sym} 1820 1500 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 2200 1500 0 0 {name=xinvh VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2160 1500 0 0 {name=l201 sig_type=std_logic lab=trimh}
C {lab_pin.sym} 2240 1500 0 1 {name=l202 sig_type=std_logic lab=trimh_inv}
C {sky130_stdcells/inv_1.sym} 2350 1500 0 0 {name=xbufh VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2310 1500 0 0 {name=l203 sig_type=std_logic lab=trimh_inv}
C {lab_pin.sym} 2390 1500 0 1 {name=l204 sig_type=std_logic lab=trimh_buf}
T {units 4.5/5.1 lvt on the tail's gate, about 1.2 uA each at tt} 1100 -260 0 0 0.2 0.2 {}
T {lvt and biased like the tail, so the unit follows the tail current and the step follows gm1} 1100 -230 0 0 0.2 0.2 {}
T {a code step moves one unit from trim_b to trim_a, 0.73 to 1.1 mV at the input, so the span covers 10 mV at every corner} 1100 -200 0 0 0.2 0.2 {}
T {inverter pairs give each steering pair true and complement edges from kit gates} 1100 -170 0 0 0.2 0.2 {}
