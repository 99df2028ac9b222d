v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -320 0 0 {name=p3 lab=out}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=vbp}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=vcas}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=trim_a}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=trim_b}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=vss}
T {first stage: pfet pair into poly loads, the load drop biases the second stage} -100 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MT L=1 W=400 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -430 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {tail 500 uA, lvt at low density for headroom at 1.62 V and 0 C, L=1 for output resistance} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=M1A L=0.5 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -170 0 1 {name=l5 sig_type=std_logic lab=trim_b}
C {lab_pin.sym} -120 -200 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} -80 -230 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} -80 -200 0 1 {name=l8 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M2A L=0.5 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -170 0 1 {name=l9 sig_type=std_logic lab=trim_a}
C {lab_pin.sym} 80 -200 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 -230 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 -200 0 1 {name=l12 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M2B L=0.5 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l13 sig_type=std_logic lab=trim_a}
C {lab_pin.sym} 280 -200 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -230 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 -200 0 1 {name=l16 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M1B L=0.5 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -170 0 1 {name=l17 sig_type=std_logic lab=trim_b}
C {lab_pin.sym} 480 -200 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 520 -230 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 -200 0 1 {name=l20 sig_type=std_logic lab=tail}
T {pair in four halves for the quad, wide for gm/Id near 8.5 at 250 uA a side, so V_SG leaves the tail its headroom} 560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} -100 0 0 0 {name=RLA1 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -100 -30 0 1 {name=l21 sig_type=std_logic lab=trim_b}
C {lab_pin.sym} -100 30 0 1 {name=l22 sig_type=std_logic lab=load_a}
C {lab_pin.sym} -120 0 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} -100 100 0 0 {name=RLA2 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -100 70 0 1 {name=l24 sig_type=std_logic lab=load_a}
C {lab_pin.sym} -100 130 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 100 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 0 0 0 {name=RLB1 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l27 sig_type=std_logic lab=trim_a}
C {lab_pin.sym} 300 30 0 1 {name=l28 sig_type=std_logic lab=load_b}
C {lab_pin.sym} 280 0 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 100 0 0 {name=RLB2 L=10.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 300 70 0 1 {name=l30 sig_type=std_logic lab=load_b}
C {lab_pin.sym} 300 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l32 sig_type=std_logic lab=vss}
T {2.3 kOhm a side, the drop equals the replica lvt V_GS} 340 90 0 0 0.2 0.2 {}
T {second stage: lvt common source, 1:3 pair with a 4:13 mirror, the extra 0.25 carries Rf + Rg} -100 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 400 0 0 {name=MND L=0.5 W=11.4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 370 0 1 {name=l33 sig_type=std_logic lab=cascode}
C {lab_pin.sym} -120 400 0 0 {name=l34 sig_type=std_logic lab=trim_a}
C {lab_pin.sym} -80 430 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {100 uA} -40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 300 0 0 {name=MNC L=0.5 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 270 0 1 {name=l37 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -120 300 0 0 {name=l38 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -80 330 0 1 {name=l39 sig_type=std_logic lab=cascode}
C {lab_pin.sym} -80 300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {holds the diode side drain at out, so supply leaves the ratio alone} -40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=MNO L=0.5 W=34.2 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l41 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 400 0 0 {name=l42 sig_type=std_logic lab=trim_b}
C {lab_pin.sym} 320 430 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {300 uA, gm2 about 3 mS} 360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 600 0 0 {name=MPD L=2 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 630 0 1 {name=l45 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -120 600 0 0 {name=l46 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -80 570 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 600 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MPO L=2 W=104 nf=26 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 600 0 0 {name=l50 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 320 570 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 600 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {325 uA, 25 uA of it into Rf + Rg, so zero input balances; L=2 so vdd leaves the ratio alone} 360 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=CC model=cap_mim_m3_1 W=17.3 L=17.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l53 sig_type=std_logic lab=trim_b}
C {lab_pin.sym} 700 430 0 1 {name=l54 sig_type=std_logic lab=out}
T {0.6 pF miller, bottom plate on out} 740 390 0 0 0.2 0.2 {}
