transmit pulse with one supply absent
.include spice/clampreceiver.spice
.include benches/element.spice
.include benches/pulser.spice

* vdd_absent = 1: vdd held at 0 V by its source with vdd5 up, rx_en and iref low with it
* vdd_absent = 0: vdd5 held at 0 V with vdd up and receive requested
.param vdd_absent = 1
.param corner_vdd = {vdd}
.param corner_vdd5 = {vdd5}
.param vdd_level = {vdd_absent ? 0 : corner_vdd}
.param vdd5_level = {vdd_absent ? corner_vdd5 : 0}

vdd vdd 0 {vdd_level}
vdd5 vdd5 0 {vdd5_level}
iiref vdd iref {vdd_absent ? 0 : 10u}
vabsent absent 0 {vdd_absent}

vrx rx_drive 0 {vdd_level}
rrx rx_drive rx_en 100

* code 16, comparator idle, awake
vtrim4 trim4_drive 0 {vdd_level}
rtrim4 trim4_drive trim4 100
rtrim3 trim3 0 100
rtrim2 trim2 0 100
rtrim1 trim1 0 100
rtrim0 trim0 0 100
rtrimh trimh 0 100
rstby stby 0 100
rclk cmp_clk 0 100

xpulser pad 0 pulser start=1u
xelement pad 0 element
xdut pad out rx_en stby trim4 trim3 trim2 trim1 trim0 trimh cmp_clk cmp_out iref vdd vdd5 0 clampreceiver
cload out 0 10p
ccmp cmp_out 0 5f

.control
* every node, for the device ratings
save all

* pulse 1.0 to 1.1 us
* every measure has its own name, so one that finds nothing stops the run
tran 1n 2u
meas tran input_min_v min v(xdut.xchannel.lna_in) from=0.2u to=2u
meas tran input_max_v max v(xdut.xchannel.lna_in) from=0.2u to=2u

* current into the absent rail, both directions, the peak over the whole record and the mean over the pulse
let absent_current = v(absent) * i(vdd) + (1 - v(absent)) * i(vdd5)
let absent_magnitude = abs(absent_current)
meas tran absent_peak max absent_magnitude from=0.2u to=2u
meas tran absent_mean avg absent_current from=1u to=1.1u
let absent_peak_ua = 1e6 * absent_peak
let absent_mean_ua = 1e6 * absent_mean
print absent_peak_ua absent_mean_ua
write ratings.raw
.endc
.end
