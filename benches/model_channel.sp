* channel on transistors for the model: gain, noise, switch and output limits
* included by benches/model.tcl after the corner's header and netlist
.include ../spice/clampreceiver.spice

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

* 200 Ohm source and 10 pF as in the ac bench
vsource source 0 dc 0 ac 1
rsource source coupled 200 noisy=0
ccouple coupled pad 1u
vlevel level 0 0
rlevel level pad 1e12 noisy=0

xdut pad out rx_en stby trim4 trim3 trim2 trim1 trim0 trimh cmp_clk cmp_out iref vdd vdd5 0 clampreceiver
cload out 0 10p
ccmp cmp_out 0 5f

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames

* noise first, because a save list leaves .noise nothing to store
noise v(out) vsource lin 3 3.49meg 3.51meg 1
setplot noise1
* the switch's own terms are read from the plot, whatever its devices are named
write model_noise.raw
let noise_total = noise1.onoise_spectrum[1]
let noise_gain = sqrt(noise1.onoise_spectrum[1] / noise1.inoise_spectrum[1])
echo "result noise_total $&noise_total"
echo "result noise_gain $&noise_gain"

* operating point
save v(pad) v(out) v(source) v(coupled) v(level) v(xdut.xchannel.lna_in) v(xdut.xchannel.out_ref)
+ v(xdut.xchannel.vin_ref) v(xdut.xchannel.gate5)
op
echo "result out $&v(out)"
echo "result lna_in $&v(xdut.xchannel.lna_in)"
echo "result vin_ref $&v(xdut.xchannel.vin_ref)"
echo "result out_ref $&v(xdut.xchannel.out_ref)"
echo "result gate5 $&v(xdut.xchannel.gate5)"

* gain and input current at 3.5 MHz
ac lin 1 3.5meg 3.5meg
let gain = v(out) / v(pad)
let input = v(xdut.xchannel.lna_in) / v(pad)
let gain_db = db(gain)
let gain_deg = 180 / pi * cph(gain)
let input_real = real(input)
let input_imag = imag(input)
echo "result gain_db $&gain_db"
echo "result gain_deg $&gain_deg"
echo "result input_real $&input_real"
echo "result input_imag $&input_imag"

* switch on-resistance at 1 kHz, as the noise bench takes it
ac lin 1 1k 1k
let ron = real((v(pad) - v(xdut.xchannel.lna_in)) / ((v(source) - v(coupled)) / 200))
echo "result ron $&ron"

* output limits
alter rlevel = 1
dc vlevel -0.1 0.3 0.0025
wrdata sweep.txt v(out)
echo "result finished 1"
.endc
