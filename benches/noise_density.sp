input noise density against frequency from a noiseless 200 ohm source, switch on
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
vtrimh trimh 0 0
vstby stby 0 0
vclk cmp_clk 0 0

* the coupling capacitor keeps the source off the pad's own bias
vsource source 0 dc 0 ac 1
rsource source coupled 200 noisy=0
ccouple coupled pad 1u

xdut pad out rx_en stby trim4 trim3 trim2 trim1 trim0 trimh cmp_clk cmp_out iref vdd vdd5 0 clampreceiver
cload out 0 10p
ccmp cmp_out 0 5f

.control
set sqrnoise
set wr_singlescale
set wr_vecnames

noise v(out) vsource dec 10 100k 100meg 1
setplot noise1
* the switch's own terms are read from the plot, whatever its devices are named
write noise_density.raw
let total = onoise_spectrum
let gain = sqrt(onoise_spectrum / inoise_spectrum)
wrdata noise_total.txt total gain

* switch on-resistance at 1 kHz, as in the noise bench
ac lin 1 1k 1k
let ron = real((v(pad) - v(xdut.xchannel.lna_in)) / ((v(source) - v(coupled)) / 200))
echo "switch_ron_ohm = $&ron"
.endc
.end
