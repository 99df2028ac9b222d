whole channel: idle, transmit pulse, receive, echo
.include spice/clampreceiver.spice
.include benches/element.spice
.include benches/pulser.spice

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

.control
set wr_singlescale
set wr_vecnames
save v(pad) v(out) v(vdd) v(vdd5) i(vdd) i(vdd5)
tran 1n 11u

* idle receive before transmit
let supply_power = -1000 * (v(vdd) * i(vdd) + v(vdd5) * i(vdd5))
meas tran power_mw avg supply_power from=1.5u to=2.5u

linearize v(pad) v(out)
wrdata channel.txt v(pad) v(out)
.endc
.end
