wake from standby at the start of transmit, pulse and receive
.include spice/clampreceiver.spice
.include benches/element.spice
.include benches/pulser.spice

.param rx_delay_ns = 100
.param settled = 0

* standby from the operating point, stby falling 300 ns before the pulse at 1 us, receive rx_delay_ns
* after the pulse; the settled case stays awake in receive from the start, for the baseline
.param pulse_start = 1u
.param pulse_end = {pulse_start + 100n}
.param wake = {pulse_start - 300n}
.param rx_wait = {rx_delay_ns * 1n}
.param rx_rise = {pulse_end + rx_wait}
.param stby_level = {settled ? 0 : vdd}
.param rx_level = {settled ? vdd : 0}

vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}
vref_supply ref_supply 0 {vdd}
iiref ref_supply iref 10u

vstby stby_drive 0 pwl(0 {stby_level} {wake} {stby_level} {wake + 2n} 0)
rstby stby_drive stby 100
vrx rx_drive 0 pwl(0 {rx_level} {rx_rise} {rx_level} {rx_rise + 2n} {vdd})
rrx rx_drive rx_en 100

* code 16, comparator idle
vtrim4 trim4_drive 0 {vdd}
rtrim4 trim4_drive trim4 100
rtrim3 trim3 0 100
rtrim2 trim2 0 100
rtrim1 trim1 0 100
rtrim0 trim0 0 100
rtrimh trimh 0 100
rclk cmp_clk 0 100

xpulser pad 0 pulser start={pulse_start}
xelement pad 0 element
xdut pad out rx_en stby trim4 trim3 trim2 trim1 trim0 trimh cmp_clk cmp_out iref vdd vdd5 0 clampreceiver
cload out 0 10p
ccmp cmp_out 0 5f

.control
set wr_singlescale
set wr_vecnames
* every node, for the device ratings
save all

* wake, pulse, recovery and echo
* every measure has its own name, so one that finds nothing stops the run
tran 1n 8.65u
meas tran input_min_v min v(xdut.xchannel.lna_in) from=0.7u to=3.6u
meas tran input_max_v max v(xdut.xchannel.lna_in) from=0.7u to=3.6u
meas tran out_high max v(out) from=2.6u to=3.6u
meas tran out_low min v(out) from=2.6u to=3.6u
write ratings.raw
linearize v(pad) v(out)
wrdata wake.txt v(pad) v(out)

* baseline: out settled in receive, awake from the operating point
alterparam settled = 1
reset
tran 1n 0.5u
meas tran baseline avg v(out) from=0.2u to=0.5u
let above = tran1.out_high - baseline
let below = baseline - tran1.out_low
let recovery_mv = 500 * (above + below + abs(above - below))
print baseline recovery_mv
write ratings_settled.raw
.endc
.end
