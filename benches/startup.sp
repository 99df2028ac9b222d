startup of the channel from a supply and reference ramp
.include spice/clampreceiver.spice

* supplies and reference ramp together over 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vdd5 vdd5 0 pwl(0 0 1u {vdd5})
iiref vdd iref pwl(0 0 1u 10u)

* powered up in transmit, so the clamp sets the input; receive 2 us after the ramp, once the gate5
* on-level has charged, code 16, comparator idle
vrx rx_drive 0 pwl(0 0 3u 0 3.002u {vdd})
rrx rx_drive rx_en 100
vtrim4 trim4_drive 0 pwl(0 0 1u {vdd})
rtrim4 trim4_drive trim4 100
rtrim3 trim3 0 100
rtrim2 trim2 0 100
rtrim1 trim1 0 100
rtrim0 trim0 0 100
rtrimh trimh 0 100
rstby stby 0 100
rclk cmp_clk 0 100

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
.endc
.end
