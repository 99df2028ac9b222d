* bench pulser, push-pull of kit high-voltage devices from an 8 V rail
* the kit's 20 V devices fail in ngspice here, so its 10.5 V drain devices take their place

.subckt pulser pad gnd start=3u width=100n level=8

vrail rail gnd {level}
vcascode rail cascode 5

* gate drive
* the pfets pull the pad up for the pulse, then the nfet pulls it back to ground for 50 ns and
* all stay off, so the pad floats at the receiver's bias
vhigh rail gate_high pwl(0 0 {start} 0 {start + 5n} 5 {start + width} 5 {start + width + 5n} 0)
vlow gate_low gnd pwl(0 0 {start + width} 0 {start + width + 5n} 5 {start + width + 50n} 5
+ {start + width + 55n} 0)

* pull-up
* the kit's pfet_20v0 gives a false current of about 4 uA per volt at the pad when off and stops the
* transient at turn-on in ngspice, so two pfet_g5v0d10v5 in series take its place. The lower one is a
* cascode with its gate 5 V below the rail, which keeps the drain to gate voltage of both
* near 4 V at rest; a single device sees 8 V there and leaks about 9 nA of gate-induced drain current
xswitch middle gate_high rail rail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
xcascode pad cascode middle middle sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58

* the midpoint is bled to the cascode gate; left floating near 8 V after the pulse, it discharged into
* the pad through the cascode's subthreshold current, about 1 mV at lna_in microseconds later
rbleed middle cascode 100k

* nfet_20v0 stopped the transient with 'timestep too small' as it turned off at ss_hot, so the pull-down
* is an nfet_g5v0d10v5, rated for the 8 V on its drain
xdown pad gate_low gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends
