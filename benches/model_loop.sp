* amplifier open loop for the model, broken at inn for ac and closed for dc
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

* every block around the amplifier as in the channel, the loop broken at inn: a 1 kH choke
* closes it for the operating point, and a 1 F capacitor drives inn for ac
.subckt model_channel_open pad out drive rx_en stby trim4 trim3 trim2 trim1 trim0 trimh cmp_clk cmp_out iref
+ vdd vdd5 vss
xdrv rx_en stby pad gate5 clamp vdd vdd5 vss gatedrv
xsw pad lna_in vin_ref gate5 clamp vdd vss trsw
xcore lna_in inn out vbp vcas trim_a trim_b vdd vss lna_core
xfeedback out feedback vss lna_feedback
xinput lna_in vin_ref vss lna_bias
lbreak feedback inn 1k
cbreak inn drive 1
xbias iref stby vbp vbp vin_ref out_ref vcas vdd vss biasgen
xdac trim4 trim3 trim2 trim1 trim0 trimh vbp trim_a trim_b vdd vss trimdac
xcmp out out_ref cmp_clk cmp_out vdd vss comparator
cw_inn feedback vss 10f
cw_lna_in lna_in vss 15f
cw_out out vss 40f
cw_trim_a trim_a vss 20f
cw_trim_b trim_b vss 20f
cw_vin_ref vin_ref vss 30f
cw_out_ref out_ref vss 30f
cw_gate5 gate5 vss 10f
cw_vcas vcas vss 10f
.ends

vsource source 0 0
rsource source coupled 200
ccouple coupled pad 1u
vdrive drive 0 dc 0 ac 1
xdut pad out drive rx_en stby trim4 trim3 trim2 trim1 trim0 trimh cmp_clk cmp_out iref vdd vdd5 0 model_channel_open
cload out 0 10p
ccmp cmp_out 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.inn) v(xdut.lna_in) v(xdut.feedback)
op
echo "result loop_out $&v(out)"
ac dec 20 10k 10meg
let gain = v(out) / (v(xdut.lna_in) - v(xdut.inn))
let ratio = v(xdut.feedback) / v(out)
let gain_real = real(gain)
let gain_imag = imag(gain)
let ratio_real = real(ratio)
wrdata loop.txt gain_real gain_imag ratio_real
echo "result finished 1"
.endc
