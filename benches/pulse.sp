transmit pulse and receive recovery of the whole channel
.include spice/clampreceiver.spice
.include benches/element.spice
.include benches/pulser.spice

.param rx_delay_ns = 100
.param early = 0

* transmit from 2.7 us, pulse 3.0 to 3.1 us, receive rx_delay_ns after it
* the early case enables receive 50 ns before the pulse ends, with the pad still at 8 V
.param pulse_start = 3u
.param pulse_end = {pulse_start + 100n}
.param rx_fall = {pulse_start - 300n}
.param rx_wait = {rx_delay_ns * 1n}
.param rx_rise = {early ? pulse_end - 50n : pulse_end + rx_wait}

vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}
iiref vdd iref 10u

vrx rx_drive 0 pwl(0 {vdd} {rx_fall} {vdd} {rx_fall + 2n} 0 {rx_rise} 0 {rx_rise + 2n} {vdd})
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

xpulser pad 0 pulser start={pulse_start}
xelement pad 0 element
xdut pad out rx_en stby trim4 trim3 trim2 trim1 trim0 trimh cmp_clk cmp_out iref vdd vdd5 0 clampreceiver
cload out 0 10p
ccmp cmp_out 0 5f

.control
* every node, for the device ratings
save all

* pulse and recovery
* every measure has its own name, so one that finds nothing leaves no value and the lines
* that use it stop the run
tran 1n 5.7u
meas tran baseline avg v(out) from=2.2u to=2.7u
meas tran out_high max v(out) from=4.6u to=5.6u
meas tran out_low min v(out) from=4.6u to=5.6u
meas tran input_min_v min v(xdut.xchannel.lna_in) from=2.7u to=5.6u
meas tran input_max_v max v(xdut.xchannel.lna_in) from=2.7u to=5.6u
let above = out_high - baseline
let below = baseline - out_low
let recovery_mv = 500 * (above + below + abs(above - below))
print recovery_mv
write ratings.raw

* receive enabled early
alterparam early = 1
reset
tran 1n 3.5u
meas tran early_input_max_v max v(xdut.xchannel.lna_in) from=2.7u to=3.5u
write ratings_early.raw
.endc
.end
