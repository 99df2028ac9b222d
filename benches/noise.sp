input noise at 3.5 MHz from a noiseless 200 ohm source, switch on
.include spice/clampreceiver.spice

vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}
iiref vdd iref 10u

* receive, code 16, comparator idle
vrx rx_en 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vclk cmp_clk 0 0

* the coupling capacitor keeps the source off the pad's own bias
vsource source 0 dc 0 ac 1
rsource source coupled 200 noisy=0
ccouple coupled pad 1u

xdut pad out rx_en trim4 trim3 trim2 trim1 trim0 cmp_clk cmp_out iref vdd vdd5 0 clampreceiver
cload out 0 10p
ccmp cmp_out 0 5f

.control
set sqrnoise
set wr_singlescale
set wr_vecnames
noise v(out) vsource lin 3 3.49meg 3.51meg 1
ac lin 1 3.5meg 3.5meg
let total = noise1.onoise_spectrum[1]
let switch = noise1.onoise.m.xdut.xsw.xms.msky130_fd_pr__nfet_g5v0d10v5[1]
let gain = sqrt(noise1.onoise_spectrum[1] / noise1.inoise_spectrum[1])
let ron = real((v(pad) - v(xdut.lna_in)) / ((v(source) - v(coupled)) / 200))
wrdata noise.txt total switch gain ron
.endc
.end
