readout amplifier alone from a 200 ohm source into 10 pF, with its own bias, trim dac and comparator
.include spice/lna.spice

vdd vdd 0 {vdd}
iiref vdd iref 10u

* bias from biasgen, its bias line and amplifier output joined as in the channel
xbias iref stby vbp vbp vin_ref out_ref vcas vdd 0 biasgen

* trim dac at code 16, comparator idle
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtrimh trimh 0 0
vstby stby 0 0
vclk cmp_clk 0 0
xdac trim4 trim3 trim2 trim1 trim0 trimh vbp trim_a trim_b vdd 0 trimdac
xcmp out out_ref cmp_clk cmp_out vdd 0 comparator
ccmp cmp_out 0 5f

* the amplifier: core, feedback and input bias
xcore lna_in inn out vbp vcas trim_a trim_b vdd 0 lna_core
xfeedback out inn 0 lna_feedback
xinput lna_in vin_ref 0 lna_bias
cload out 0 10p

* the coupling capacitor keeps the source off the input's own bias
vsource source 0 dc 0 ac 1
rsource source coupled 200
ccouple coupled lna_in 1u

.control
save v(source) v(out) v(lna_in)
op
print v(lna_in) v(out)
ac dec 40 100k 200meg
let gain = db(v(out) / v(source))
meas ac gain_1mhz find gain at=1meg
meas ac gain_db find gain at=3.5meg
let edge = gain_1mhz - 3
meas ac bandwidth when gain = edge fall=1
if bandwidth > 1meg
  let bw_mhz = bandwidth / 1e6
  echo "bw_mhz = $&bw_mhz"
else
  echo "core: no -3 dB edge found"
end
echo "gain_1mhz_db = $&gain_1mhz"
.endc
.end
