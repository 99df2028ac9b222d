supply rejection at 3.5 MHz with the element at the pad
.include spice/clampreceiver.spice
.include benches/element.spice

vdd vdd 0 dc {vdd} ac 0
vdd5 vdd5 0 dc {vdd5} ac 0
iiref vdd iref 10u

* receive, code 16, comparator idle
vrx rx_en 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtrimh trimh 0 0
vstby stby 0 0
vclk cmp_clk 0 0

* the echo enters as a current into the element's port
ipad 0 pad dc 0 ac 1u
xelement pad 0 element
xdut pad out rx_en stby trim4 trim3 trim2 trim1 trim0 trimh cmp_clk cmp_out iref vdd vdd5 0 clampreceiver
cload out 0 10p
ccmp cmp_out 0 5f

.control
set wr_singlescale
set wr_vecnames
ac lin 1 3.5meg 3.5meg
let signal = mag(v(out) / v(pad))
alter ipad acmag = 0
alter vdd acmag = 1
ac lin 1 3.5meg 3.5meg
let vdd_gain = mag(v(out))
alter vdd acmag = 0
alter vdd5 acmag = 1
ac lin 1 3.5meg 3.5meg
let vdd5_gain = mag(v(out))
let signal = ac1.signal
let vdd_gain = ac2.vdd_gain
wrdata psrr.txt signal vdd_gain vdd5_gain
.endc
.end
