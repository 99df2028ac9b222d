v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=lna_in}
C {iopin.sym} -500 -360 0 0 {name=p2 lab=vin_ref}
C {iopin.sym} -500 -320 0 0 {name=p3 lab=vss}
T {Rb about 2 MOhm, so its noise current into the element stays small} -100 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -300 0 0 {name=RB1
L=92
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l_RB1_p sig_type=std_logic lab=rb1}
C {lab_pin.sym} 0 -270 0 1 {name=l_RB1_m sig_type=std_logic lab=lna_in}
C {lab_pin.sym} -20 -300 0 0 {name=l_RB1_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=RB2
L=92
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l_RB2_p sig_type=std_logic lab=rb2}
C {lab_pin.sym} 0 -170 0 1 {name=l_RB2_m sig_type=std_logic lab=rb1}
C {lab_pin.sym} -20 -200 0 0 {name=l_RB2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -100 0 0 {name=RB3
L=92
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -130 0 1 {name=l_RB3_p sig_type=std_logic lab=rb3}
C {lab_pin.sym} 0 -70 0 1 {name=l_RB3_m sig_type=std_logic lab=rb2}
C {lab_pin.sym} -20 -100 0 0 {name=l_RB3_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RB4
L=92
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l_RB4_p sig_type=std_logic lab=rb4}
C {lab_pin.sym} 0 30 0 1 {name=l_RB4_m sig_type=std_logic lab=rb3}
C {lab_pin.sym} -20 0 0 0 {name=l_RB4_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 100 0 0 {name=RB5
L=92
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 70 0 1 {name=l_RB5_p sig_type=std_logic lab=rb5}
C {lab_pin.sym} 0 130 0 1 {name=l_RB5_m sig_type=std_logic lab=rb4}
C {lab_pin.sym} -20 100 0 0 {name=l_RB5_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=RB6
L=92
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l_RB6_p sig_type=std_logic lab=rb6}
C {lab_pin.sym} 0 230 0 1 {name=l_RB6_m sig_type=std_logic lab=rb5}
C {lab_pin.sym} -20 200 0 0 {name=l_RB6_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 0 0 {name=RB7
L=92
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l_RB7_p sig_type=std_logic lab=rb7}
C {lab_pin.sym} 0 330 0 1 {name=l_RB7_m sig_type=std_logic lab=rb6}
C {lab_pin.sym} -20 300 0 0 {name=l_RB7_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=RB8
L=92
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l_RB8_p sig_type=std_logic lab=rb8}
C {lab_pin.sym} 0 430 0 1 {name=l_RB8_m sig_type=std_logic lab=rb7}
C {lab_pin.sym} -20 400 0 0 {name=l_RB8_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 500 0 0 {name=RB9
L=92
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 470 0 1 {name=l_RB9_p sig_type=std_logic lab=rb9}
C {lab_pin.sym} 0 530 0 1 {name=l_RB9_m sig_type=std_logic lab=rb8}
C {lab_pin.sym} -20 500 0 0 {name=l_RB9_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=RB10
L=92
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l_RB10_p sig_type=std_logic lab=rb10}
C {lab_pin.sym} 0 630 0 1 {name=l_RB10_m sig_type=std_logic lab=rb9}
C {lab_pin.sym} -20 600 0 0 {name=l_RB10_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -300 0 0 {name=RB11
L=92
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -330 0 1 {name=l_RB11_p sig_type=std_logic lab=rb11}
C {lab_pin.sym} 200 -270 0 1 {name=l_RB11_m sig_type=std_logic lab=rb10}
C {lab_pin.sym} 180 -300 0 0 {name=l_RB11_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -200 0 0 {name=RB12
L=92
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -230 0 1 {name=l_RB12_p sig_type=std_logic lab=rb12}
C {lab_pin.sym} 200 -170 0 1 {name=l_RB12_m sig_type=std_logic lab=rb11}
C {lab_pin.sym} 180 -200 0 0 {name=l_RB12_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -100 0 0 {name=RB13
L=92
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -130 0 1 {name=l_RB13_p sig_type=std_logic lab=rb13}
C {lab_pin.sym} 200 -70 0 1 {name=l_RB13_m sig_type=std_logic lab=rb12}
C {lab_pin.sym} 180 -100 0 0 {name=l_RB13_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 0 0 {name=RB14
L=92
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l_RB14_p sig_type=std_logic lab=rb14}
C {lab_pin.sym} 200 30 0 1 {name=l_RB14_m sig_type=std_logic lab=rb13}
C {lab_pin.sym} 180 0 0 0 {name=l_RB14_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 100 0 0 {name=RB15
L=92
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 70 0 1 {name=l_RB15_p sig_type=std_logic lab=rb15}
C {lab_pin.sym} 200 130 0 1 {name=l_RB15_m sig_type=std_logic lab=rb14}
C {lab_pin.sym} 180 100 0 0 {name=l_RB15_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 200 0 0 {name=RB16
L=92
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 170 0 1 {name=l_RB16_p sig_type=std_logic lab=rb16}
C {lab_pin.sym} 200 230 0 1 {name=l_RB16_m sig_type=std_logic lab=rb15}
C {lab_pin.sym} 180 200 0 0 {name=l_RB16_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 300 0 0 {name=RB17
L=92
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 270 0 1 {name=l_RB17_p sig_type=std_logic lab=rb17}
C {lab_pin.sym} 200 330 0 1 {name=l_RB17_m sig_type=std_logic lab=rb16}
C {lab_pin.sym} 180 300 0 0 {name=l_RB17_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 400 0 0 {name=RB18
L=92
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 370 0 1 {name=l_RB18_p sig_type=std_logic lab=rb18}
C {lab_pin.sym} 200 430 0 1 {name=l_RB18_m sig_type=std_logic lab=rb17}
C {lab_pin.sym} 180 400 0 0 {name=l_RB18_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 500 0 0 {name=RB19
L=92
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 470 0 1 {name=l_RB19_p sig_type=std_logic lab=rb19}
C {lab_pin.sym} 200 530 0 1 {name=l_RB19_m sig_type=std_logic lab=rb18}
C {lab_pin.sym} 180 500 0 0 {name=l_RB19_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 600 0 0 {name=RB20
L=92
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 570 0 1 {name=l_RB20_p sig_type=std_logic lab=vin_ref}
C {lab_pin.sym} 200 630 0 1 {name=l_RB20_m sig_type=std_logic lab=rb19}
C {lab_pin.sym} 180 600 0 0 {name=l_RB20_b sig_type=std_logic lab=vss}
