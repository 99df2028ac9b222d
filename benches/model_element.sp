* channel with the element for the model: the echo at the pad as the receiver loads it
* included by benches/model.tcl after the corner's header and netlist
.include ../spice/clampreceiver.spice
.include element.spice
.include pulser.spice

vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}
iiref vdd iref 10u

* transmit from 2.7 us, pulse 3.0 to 3.1 us, receive 100 ns after it
vrx rx_drive 0 pwl(0 {vdd} 2.7u {vdd} 2.702u 0 3.2u 0 3.202u {vdd})
rrx rx_drive rx_en 100

* code 16, comparator idle
vtrim4 trim4_drive 0 {vdd}
rtrim4 trim4_drive trim4 100
rtrim3 trim3 0 100
rtrim2 trim2 0 100
rtrim1 trim1 0 100
rtrim0 trim0 0 100
rtrimh trimh 0 100
rstby stby 0 100
rclk cmp_clk 0 100

xpulser pad 0 pulser
xelement pad 0 element
xdut pad out rx_en stby trim4 trim3 trim2 trim1 trim0 trimh cmp_clk cmp_out iref vdd vdd5 0 clampreceiver
cload out 0 10p
ccmp cmp_out 0 5f

* written on the model's 2 ns step
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pad)
tran 2n 11u 0 1n
linearize v(pad)
wrdata element.txt v(pad)
echo "result finished 1"
.endc
