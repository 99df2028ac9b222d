* cells for the ratings tests

.subckt thin_n drain gate source body
xm1 drain gate source body sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends thin_n

.subckt thin_p drain gate source body
xm1 drain gate source body sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends thin_p

.subckt thick_n drain gate source body
xm1 drain gate source body sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
.ends thick_n

.subckt thick_p drain gate source body
xm1 drain gate source body sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
.ends thick_p

* the same two devices in both orders
.subckt pair_up low high
xsmall low 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xlarge high 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pair_up

.subckt pair_down low high
xlarge high 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xsmall low 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pair_down

* two levels, inner nets, ground by both names
.SUBCKT chain a vss y vdd
+ params: w=1 l = 0.15
xfirst mid a vss vss sky130_fd_pr__nfet_01v8 w={w} l={l}
xstage mid y vss vdd stage ; inverter
.ENDS chain

.subckt stage in out local_ground vdd
* extracted devices
X0 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=10 l=1
X1 out in 0 0 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58
+ as=0.29 ps=2.58 w=1 l=0.15
xsense node out gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xload node vdd local_ground sky130_fd_pr__res_high_po_0p35 l=10
.ends stage

.subckt divider top bottom
xr1 top middle 0 sky130_fd_pr__res_high_po_0p35 l=10
xr2 middle bottom 0 sky130_fd_pr__res_high_po_0p35 l=10
.ends divider

.subckt sized drain gate source body params: w=1
xm1 drain gate source body sky130_fd_pr__nfet_01v8 w={w} l=0.15
.ends sized

.subckt keyed low high
xplain low 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xsized high 0 0 0 sized params: w=2
.ends keyed

.subckt native low high
xplain low 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xnative high 0 0 0 sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9
.ends native
