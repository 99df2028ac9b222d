v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=out}
C {iopin.sym} -500 -360 0 0 {name=p2 lab=inn}
C {iopin.sym} -500 -320 0 0 {name=p3 lab=vss}
T {Rf and Rg of one poly unit (about 730 Ohm), so the ratio holds over poly corners} -100 -500 0 0 0.2 0.2 {}
T {Rf + Rg of 22 units loads out lightly, which raises the loop gain and steadies the gain over corners} -100 -475 0 0 0.2 0.2 {}
T {Rf/Rg of 10 puts 20 dB at 3.5 MHz at the typical corner} -100 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -300 0 0 {name=RG1
L=4.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l_RG1_p sig_type=std_logic lab=rg1}
C {lab_pin.sym} 0 -270 0 1 {name=l_RG1_m sig_type=std_logic lab=inn}
C {lab_pin.sym} -20 -300 0 0 {name=l_RG1_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -200 0 0 {name=RG2
L=4.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l_RG2_p sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -170 0 1 {name=l_RG2_m sig_type=std_logic lab=rg1}
C {lab_pin.sym} -20 -200 0 0 {name=l_RG2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 -300 0 0 {name=RF1
L=4.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -330 0 1 {name=l_RF1_p sig_type=std_logic lab=rf1}
C {lab_pin.sym} 200 -270 0 1 {name=l_RF1_m sig_type=std_logic lab=out}
C {lab_pin.sym} 180 -300 0 0 {name=l_RF1_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 -200 0 0 {name=RF2
L=4.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -230 0 1 {name=l_RF2_p sig_type=std_logic lab=rf2}
C {lab_pin.sym} 200 -170 0 1 {name=l_RF2_m sig_type=std_logic lab=rf1}
C {lab_pin.sym} 180 -200 0 0 {name=l_RF2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 -100 0 0 {name=RF3
L=4.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -130 0 1 {name=l_RF3_p sig_type=std_logic lab=rf3}
C {lab_pin.sym} 200 -70 0 1 {name=l_RF3_m sig_type=std_logic lab=rf2}
C {lab_pin.sym} 180 -100 0 0 {name=l_RF3_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 0 0 0 {name=RF4
L=4.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l_RF4_p sig_type=std_logic lab=rf4}
C {lab_pin.sym} 200 30 0 1 {name=l_RF4_m sig_type=std_logic lab=rf3}
C {lab_pin.sym} 180 0 0 0 {name=l_RF4_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 100 0 0 {name=RF5
L=4.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 70 0 1 {name=l_RF5_p sig_type=std_logic lab=rf5}
C {lab_pin.sym} 200 130 0 1 {name=l_RF5_m sig_type=std_logic lab=rf4}
C {lab_pin.sym} 180 100 0 0 {name=l_RF5_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 200 0 0 {name=RF6
L=4.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 170 0 1 {name=l_RF6_p sig_type=std_logic lab=rf6}
C {lab_pin.sym} 200 230 0 1 {name=l_RF6_m sig_type=std_logic lab=rf5}
C {lab_pin.sym} 180 200 0 0 {name=l_RF6_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 300 0 0 {name=RF7
L=4.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 270 0 1 {name=l_RF7_p sig_type=std_logic lab=rf7}
C {lab_pin.sym} 200 330 0 1 {name=l_RF7_m sig_type=std_logic lab=rf6}
C {lab_pin.sym} 180 300 0 0 {name=l_RF7_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 400 0 0 {name=RF8
L=4.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 370 0 1 {name=l_RF8_p sig_type=std_logic lab=rf8}
C {lab_pin.sym} 200 430 0 1 {name=l_RF8_m sig_type=std_logic lab=rf7}
C {lab_pin.sym} 180 400 0 0 {name=l_RF8_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 500 0 0 {name=RF9
L=4.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 470 0 1 {name=l_RF9_p sig_type=std_logic lab=rf9}
C {lab_pin.sym} 200 530 0 1 {name=l_RF9_m sig_type=std_logic lab=rf8}
C {lab_pin.sym} 180 500 0 0 {name=l_RF9_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 600 0 0 {name=RF10
L=4.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 570 0 1 {name=l_RF10_p sig_type=std_logic lab=rf10}
C {lab_pin.sym} 200 630 0 1 {name=l_RF10_m sig_type=std_logic lab=rf9}
C {lab_pin.sym} 180 600 0 0 {name=l_RF10_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 -300 0 0 {name=RF11
L=4.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -330 0 1 {name=l_RF11_p sig_type=std_logic lab=rf11}
C {lab_pin.sym} 400 -270 0 1 {name=l_RF11_m sig_type=std_logic lab=rf10}
C {lab_pin.sym} 380 -300 0 0 {name=l_RF11_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 -200 0 0 {name=RF12
L=4.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -230 0 1 {name=l_RF12_p sig_type=std_logic lab=rf12}
C {lab_pin.sym} 400 -170 0 1 {name=l_RF12_m sig_type=std_logic lab=rf11}
C {lab_pin.sym} 380 -200 0 0 {name=l_RF12_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 -100 0 0 {name=RF13
L=4.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -130 0 1 {name=l_RF13_p sig_type=std_logic lab=rf13}
C {lab_pin.sym} 400 -70 0 1 {name=l_RF13_m sig_type=std_logic lab=rf12}
C {lab_pin.sym} 380 -100 0 0 {name=l_RF13_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 0 0 0 {name=RF14
L=4.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l_RF14_p sig_type=std_logic lab=rf14}
C {lab_pin.sym} 400 30 0 1 {name=l_RF14_m sig_type=std_logic lab=rf13}
C {lab_pin.sym} 380 0 0 0 {name=l_RF14_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 100 0 0 {name=RF15
L=4.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 70 0 1 {name=l_RF15_p sig_type=std_logic lab=rf15}
C {lab_pin.sym} 400 130 0 1 {name=l_RF15_m sig_type=std_logic lab=rf14}
C {lab_pin.sym} 380 100 0 0 {name=l_RF15_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 200 0 0 {name=RF16
L=4.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 170 0 1 {name=l_RF16_p sig_type=std_logic lab=rf16}
C {lab_pin.sym} 400 230 0 1 {name=l_RF16_m sig_type=std_logic lab=rf15}
C {lab_pin.sym} 380 200 0 0 {name=l_RF16_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 300 0 0 {name=RF17
L=4.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 270 0 1 {name=l_RF17_p sig_type=std_logic lab=rf17}
C {lab_pin.sym} 400 330 0 1 {name=l_RF17_m sig_type=std_logic lab=rf16}
C {lab_pin.sym} 380 300 0 0 {name=l_RF17_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 400 0 0 {name=RF18
L=4.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 370 0 1 {name=l_RF18_p sig_type=std_logic lab=rf18}
C {lab_pin.sym} 400 430 0 1 {name=l_RF18_m sig_type=std_logic lab=rf17}
C {lab_pin.sym} 380 400 0 0 {name=l_RF18_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 500 0 0 {name=RF19
L=4.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 470 0 1 {name=l_RF19_p sig_type=std_logic lab=rf19}
C {lab_pin.sym} 400 530 0 1 {name=l_RF19_m sig_type=std_logic lab=rf18}
C {lab_pin.sym} 380 500 0 0 {name=l_RF19_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 600 0 0 {name=RF20
L=4.5
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 570 0 1 {name=l_RF20_p sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 630 0 1 {name=l_RF20_m sig_type=std_logic lab=rf19}
C {lab_pin.sym} 380 600 0 0 {name=l_RF20_b sig_type=std_logic lab=vss}
