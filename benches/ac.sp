pad to out into 10 pF from a 200 ohm source, switch on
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
rsource source coupled 200
ccouple coupled pad 1u

xdut pad out rx_en stby trim4 trim3 trim2 trim1 trim0 trimh cmp_clk cmp_out iref vdd vdd5 0 clampreceiver
cload out 0 10p
ccmp cmp_out 0 5f

.control
save v(pad) v(out) v(xdut.xchannel.out_ref)
op
let balance = v(out) - v(xdut.xchannel.out_ref)
ac dec 40 100k 200meg
let gain = db(v(out) / v(pad))
wrdata ac.txt gain
meas ac gain_1mhz find gain at=1meg
meas ac gain_db find gain at=3.5meg
meas ac gain_low find gain at=100k
let edge = gain_1mhz - 3
meas ac bandwidth when gain = edge fall=1
if bandwidth > 1meg
  let bw_mhz = bandwidth / 1e6
  echo "bw_mhz = $&bw_mhz"
else
  echo "ac: no -3 dB edge found"
end

* out against the comparator's reference, referred to the input by the low-frequency gain
let systematic_offset_mv = 1e3 * abs(op1.balance) / 10^(gain_low/20)
echo "systematic_offset_mv = $&systematic_offset_mv"
.endc
.end
