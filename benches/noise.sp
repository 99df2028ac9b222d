input noise at 3.5 MHz from a noiseless 200 ohm source, switch on
.include spice/clampreceiver.spice
.include benches/element.spice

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
vtrimh trimh 0 0
vstby stby 0 0
vclk cmp_clk 0 0

* the coupling capacitor keeps the source off the pad's own bias
vsource source 0 dc 0 ac 1
rsource source coupled 1e12 noisy=0
ccouple coupled pad 1u

* the element at the pad, then the 200 ohm source
xelement element_port 0 element
relement pad element_port 1e-3 noisy=0

xdut pad out rx_en stby trim4 trim3 trim2 trim1 trim0 trimh cmp_clk cmp_out iref vdd vdd5 0 clampreceiver
cload out 0 10p
ccmp cmp_out 0 5f

.control
set sqrnoise
set wr_singlescale
set wr_vecnames

* the element at the pad in place of the source
alter rsource = 1e12
alter relement = 1e-3
noise v(out) vsource lin 3 3.49meg 3.51meg 1

alter rsource = 200
alter relement = 1e12
noise v(out) vsource lin 3 3.49meg 3.51meg 1

* switch on-resistance at 1 kHz, where Rb takes the current and the pad's own
* capacitance almost none of it, so the source current is the current through
* the switch into lna_in; at 3.5 MHz the pad takes about half, and gate5, held
* only by its keeper, moves with the signal and couples through the gate
* the switch's own terms are read from the noise plots, whatever its devices are named
setplot noise1
write noise_element.raw
setplot noise3
write noise_source.raw
ac lin 1 1k 1k
let total = noise3.onoise_spectrum[1]
let gain = sqrt(noise3.onoise_spectrum[1] / noise3.inoise_spectrum[1])
let ron = real((v(pad) - v(xdut.xchannel.lna_in)) / ((v(source) - v(coupled)) / 200))
let element_total = noise1.onoise_spectrum[1]
wrdata noise.txt total gain ron element_total
.endc
.end
