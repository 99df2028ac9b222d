startup of the channel from a supply and reference ramp
.include spice/clampreceiver.spice

.param standby = 0
.param receive = 1

* supplies and reference ramp together over 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vdd5 vdd5 0 pwl(0 0 1u {vdd5})
iiref vdd iref pwl(0 0 1u 10u)

* powered up in transmit, so the clamp sets the input; receive 2 us after the ramp, once the gate5
* on-level has charged, code 16, comparator idle
.param rx_level = {receive ? vdd : 0}
vrx rx_drive 0 pwl(0 0 3u 0 3.002u {rx_level})
rrx rx_drive rx_en 100
vtrim4 trim4_drive 0 pwl(0 0 1u {vdd})
rtrim4 trim4_drive trim4 100
rtrim3 trim3 0 100
rtrim2 trim2 0 100
rtrim1 trim1 0 100
rtrim0 trim0 0 100
rtrimh trimh 0 100
rclk cmp_clk 0 100

* powered up in standby, stby follows vdd up and falls 500 ns before receive, the shortest wake
* before receive that a pulse allows (300 ns ahead of it, 100 ns long, receive 100 ns after it)
.param stby_level = {standby ? vdd : 0}
.param bias_start = {standby ? 2.5u : 1u}
vstby stby_drive 0 pwl(0 0 1u {stby_level} 2.5u {stby_level} 2.502u 0)
rstby stby_drive stby 100

* the bias settling is timed from here: the end of the ramp, or stby falling
vbias_start bias_start 0 {bias_start}
rbias_start bias_start 0 1meg

xdut pad out rx_en stby trim4 trim3 trim2 trim1 trim0 trimh cmp_clk cmp_out iref vdd vdd5 0 clampreceiver
cpad pad 0 1.5p
cload out 0 10p
ccmp cmp_out 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 2n 30u uic
linearize v(out)
wrdata startup.txt v(out)

* bias settling, with receive left out so the pad's charge does not move vin_ref: last time that vbp
* leaves 1 mV, vin_ref 0.1 mV or out_ref 1 mV of its level over the last 0.5 us; vin_ref's band is a
* tenth of what moves out by 10 mV through the gain of 11
alterparam receive = 0
reset
save v(xdut.vbp) v(xdut.xchannel.vin_ref) v(xdut.xchannel.out_ref) v(bias_start)
tran 2n 6u uic
meas tran vbp_final avg v(xdut.vbp) from=5.5u to=6u
meas tran vin_ref_final avg v(xdut.xchannel.vin_ref) from=5.5u to=6u
meas tran out_ref_final avg v(xdut.xchannel.out_ref) from=5.5u to=6u
let vbp_outside = abs(v(xdut.vbp) - vbp_final) gt 1e-3
let vin_ref_outside = abs(v(xdut.xchannel.vin_ref) - vin_ref_final) gt 1e-4
let out_ref_outside = abs(v(xdut.xchannel.out_ref) - out_ref_final) gt 1e-3
let start = v(bias_start)[0]
let vbp_settle_us = 1e6 * (max(vecmax(time * vbp_outside), start) - start)
let vin_ref_settle_us = 1e6 * (max(vecmax(time * vin_ref_outside), start) - start)
let out_ref_settle_us = 1e6 * (max(vecmax(time * out_ref_outside), start) - start)
let bias_settle_us = max(max(vbp_settle_us, vin_ref_settle_us), out_ref_settle_us)
print bias_settle_us vbp_settle_us vin_ref_settle_us out_ref_settle_us
.endc
.end
