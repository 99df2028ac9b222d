standby entered and left in receive: supply power and the amplifier input
.include spice/clampreceiver.spice
.include benches/element.spice
.include benches/pulser.spice

vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}

* the reference current has a supply of its own, so the standby power leaves it out
vref_supply ref_supply 0 {vdd}
iiref ref_supply iref 10u

* standby entered in receive at 0.5 us, rx_en low from 4.5 to 8.5 us inside it, left in receive at 9 us
vstby stby_drive 0 pwl(0 0 0.5u 0 0.502u {vdd} 9u {vdd} 9.002u 0)
rstby stby_drive stby 100
vrx rx_drive 0 pwl(0 {vdd} 4.5u {vdd} 4.502u 0 8.5u 0 8.502u {vdd})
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

* the pulser stays off but leaks into the pad as it does between pulses
xpulser pad 0 pulser start=1
xelement pad 0 element
xdut pad out rx_en stby trim4 trim3 trim2 trim1 trim0 trimh cmp_clk cmp_out iref vdd vdd5 0 clampreceiver
cload out 0 10p
ccmp cmp_out 0 5f

.control
* every node, for the device ratings
save all
tran 1n 10.5u

* power from vdd and vdd5 alone, 3 us after each change, with rx_en high and low
let supply_power = -(v(vdd) * i(vdd) + v(vdd5) * i(vdd5))
meas tran receive_side_power avg supply_power from=3.5u to=4.5u
meas tran transmit_side_power avg supply_power from=7.5u to=8.5u
meas tran iref_pin_v avg v(iref) from=7.5u to=8.5u
let standby_receive_uw = 1e6 * receive_side_power
let standby_transmit_uw = 1e6 * transmit_side_power
let standby_power_uw = max(standby_receive_uw, standby_transmit_uw)
let iref_pin_mv = 1000 * iref_pin_v
print standby_receive_uw standby_transmit_uw standby_power_uw iref_pin_mv

* entering and leaving standby in receive
meas tran input_min_v min v(xdut.xchannel.lna_in) from=0.5u to=10.5u
meas tran input_max_v max v(xdut.xchannel.lna_in) from=0.5u to=10.5u
write ratings.raw
.endc
.end
