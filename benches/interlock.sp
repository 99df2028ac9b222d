transmit pulse fired with receive left on
.include spice/clampreceiver.spice
.include benches/element.spice
.include benches/pulser.spice

.param lead_us = 0.5

* receive from the operating point, pulse 5.0 to 5.1 us. rx_en drops for 1 us and rises lead_us
* before the pulse, or stays high throughout when the lead is longer than that
.param pulse_start = 5u
.param rx_rise = {lead_us < 4 ? pulse_start - lead_us * 1u : 9u}
.param rx_fall = {lead_us < 4 ? rx_rise - 1u : 8u}

vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}
iiref vdd iref 10u

vrx rx_drive 0 pwl(0 {vdd} {rx_fall} {vdd} {rx_fall + 2n} 0 {rx_rise} 0 {rx_rise + 2n} {vdd})
rrx rx_drive rx_en 100

* code 16, comparator idle, awake
vtrim4 trim4_drive 0 {vdd}
rtrim4 trim4_drive trim4 100
rtrim3 trim3 0 100
rtrim2 trim2 0 100
rtrim1 trim1 0 100
rtrim0 trim0 0 100
rtrimh trimh 0 100
rstby stby 0 100
rclk cmp_clk 0 100

xpulser pad 0 pulser start={pulse_start}
xelement pad 0 element
xdut pad out rx_en stby trim4 trim3 trim2 trim1 trim0 trimh cmp_clk cmp_out iref vdd vdd5 0 clampreceiver
cload out 0 10p
ccmp cmp_out 0 5f

.control
* every node, for the device ratings
save all

* baseline in settled receive, recovery window 1.5 to 2.5 us after the pulse
* every measure has its own name, so one that finds nothing leaves no value and stops the run
tran 1n 7.7u
meas tran baseline avg v(out) from=1u to=1.5u
meas tran out_high max v(out) from=6.6u to=7.6u
meas tran out_low min v(out) from=6.6u to=7.6u
meas tran input_min_v min v(xdut.xchannel.lna_in) from=4.8u to=7.6u
meas tran input_max_v max v(xdut.xchannel.lna_in) from=4.8u to=7.6u
let above = out_high - baseline
let below = baseline - out_low
let recovery_mv = 500 * (above + below + abs(above - below))
print recovery_mv
write ratings.raw
.endc
.end
