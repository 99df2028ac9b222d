lna_bias resistance between the amplifier input and vin_ref
vref ref 0 45m
rref ref vin_ref_source 1k
vsense vin_ref_source vin_ref 0
xdut lna_in vin_ref 0 lna_bias

* lna_in held 100 mV above vin_ref through the element's 200 Ohm, with the input's capacitance
vdrive drive 0 pwl(0 45m 1u 145m)
rdrive drive lna_in 200
cinput lna_in 0 1p
cw_vin_ref vin_ref 0 30f

.control
save v(lna_in) v(vin_ref) i(vsense)
tran 100n 40u
meas tran input_v find v(lna_in) at=40u
meas tran reference_v find v(vin_ref) at=40u
meas tran current_a find i(vsense) at=40u
let rb_mohm = (reference_v - input_v) / current_a / 1e6
echo "rb_mohm = $&rb_mohm"
.endc
.end
