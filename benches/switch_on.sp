trsw on-resistance from pad to lna_in in receive
vdd vdd 0 {vdd}

* gate5 at the driver's on-level through its output resistance, clamp low
vgate gate_drive 0 pwl(0 0 200n 2.3)
rgate gate_drive gate5 10k
cw_gate5 gate5 0 10f
vclamp clamp_drive 0 pwl(0 {vdd} 100n {vdd} 110n 0)
rclamp clamp_drive clamp 1k

* vin_ref from the bias generator, lna_in held there through an ammeter
vref vin_ref 0 45m
vsense lna_in_hold vin_ref 0
rhold lna_in lna_in_hold 1
cinput lna_in 0 1p

* a small current into the pad from a high-impedance source
vpad pad_drive 0 pwl(0 45m 1u 145m)
rpad pad_drive pad 1k
celement pad 0 1.3p

xsw pad lna_in vin_ref gate5 clamp vdd 0 trsw

.control
save v(pad) v(lna_in) i(vsense)
tran 10n 5u
meas tran pad_v find v(pad) at=5u
meas tran input_v find v(lna_in) at=5u
meas tran current_a find i(vsense) at=5u
let ron_ohm = (pad_v - input_v) / current_a
echo "ron_ohm = $&ron_ohm"
.endc
.end
