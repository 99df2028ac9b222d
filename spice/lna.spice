* readout amplifier: lna_core with its feedback and input bias

* Rf and Rg of one poly unit (about 730 Ohm), so the ratio holds over poly corners; Rf + Rg of
* 22 units loads out lightly, which raises the loop gain and keeps the gain steady over the corners;
* Rf/Rg of 10 puts 20 dB at 3.5 MHz at the typical corner
.subckt lna_feedback out inn vss
xrg1 inn rg1 vss sky130_fd_pr__res_high_po_2p85 l=4.5
xrg2 rg1 vss vss sky130_fd_pr__res_high_po_2p85 l=4.5
xrf1 out rf1 vss sky130_fd_pr__res_high_po_2p85 l=4.5
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po_2p85 l=4.5
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po_2p85 l=4.5
xrf4 rf3 rf4 vss sky130_fd_pr__res_high_po_2p85 l=4.5
xrf5 rf4 rf5 vss sky130_fd_pr__res_high_po_2p85 l=4.5
xrf6 rf5 rf6 vss sky130_fd_pr__res_high_po_2p85 l=4.5
xrf7 rf6 rf7 vss sky130_fd_pr__res_high_po_2p85 l=4.5
xrf8 rf7 rf8 vss sky130_fd_pr__res_high_po_2p85 l=4.5
xrf9 rf8 rf9 vss sky130_fd_pr__res_high_po_2p85 l=4.5
xrf10 rf9 rf10 vss sky130_fd_pr__res_high_po_2p85 l=4.5
xrf11 rf10 rf11 vss sky130_fd_pr__res_high_po_2p85 l=4.5
xrf12 rf11 rf12 vss sky130_fd_pr__res_high_po_2p85 l=4.5
xrf13 rf12 rf13 vss sky130_fd_pr__res_high_po_2p85 l=4.5
xrf14 rf13 rf14 vss sky130_fd_pr__res_high_po_2p85 l=4.5
xrf15 rf14 rf15 vss sky130_fd_pr__res_high_po_2p85 l=4.5
xrf16 rf15 rf16 vss sky130_fd_pr__res_high_po_2p85 l=4.5
xrf17 rf16 rf17 vss sky130_fd_pr__res_high_po_2p85 l=4.5
xrf18 rf17 rf18 vss sky130_fd_pr__res_high_po_2p85 l=4.5
xrf19 rf18 rf19 vss sky130_fd_pr__res_high_po_2p85 l=4.5
xrf20 rf19 inn vss sky130_fd_pr__res_high_po_2p85 l=4.5
.ends

* Rb about 2 MOhm, so its noise current into the element stays small
.subckt lna_bias lna_in vin_ref vss
xrb1 lna_in rb1 vss sky130_fd_pr__res_high_po_0p35 l=92
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 l=92
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 l=92
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po_0p35 l=92
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po_0p35 l=92
xrb6 rb5 rb6 vss sky130_fd_pr__res_high_po_0p35 l=92
xrb7 rb6 rb7 vss sky130_fd_pr__res_high_po_0p35 l=92
xrb8 rb7 rb8 vss sky130_fd_pr__res_high_po_0p35 l=92
xrb9 rb8 rb9 vss sky130_fd_pr__res_high_po_0p35 l=92
xrb10 rb9 rb10 vss sky130_fd_pr__res_high_po_0p35 l=92
xrb11 rb10 rb11 vss sky130_fd_pr__res_high_po_0p35 l=92
xrb12 rb11 rb12 vss sky130_fd_pr__res_high_po_0p35 l=92
xrb13 rb12 rb13 vss sky130_fd_pr__res_high_po_0p35 l=92
xrb14 rb13 rb14 vss sky130_fd_pr__res_high_po_0p35 l=92
xrb15 rb14 rb15 vss sky130_fd_pr__res_high_po_0p35 l=92
xrb16 rb15 rb16 vss sky130_fd_pr__res_high_po_0p35 l=92
xrb17 rb16 rb17 vss sky130_fd_pr__res_high_po_0p35 l=92
xrb18 rb17 rb18 vss sky130_fd_pr__res_high_po_0p35 l=92
xrb19 rb18 rb19 vss sky130_fd_pr__res_high_po_0p35 l=92
xrb20 rb19 vin_ref vss sky130_fd_pr__res_high_po_0p35 l=92
.ends

* core_out and out are one net in the channel
.subckt lna lna_in core_out out vin_ref vbp vcas trim_a trim_b vdd vss
xcore lna_in inn core_out vbp vcas trim_a trim_b vdd vss lna_core
xfeedback out inn vss lna_feedback
xbias lna_in vin_ref vss lna_bias
* estimated wire load
cw_inn inn vss 10f
.ends
