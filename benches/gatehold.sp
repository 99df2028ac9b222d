gate5 held through a long receive
vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}

* vin_ref as biasgen gives it, about 2 kOhm behind decoupling
vref ref_drive 0 0.036
rref ref_drive vin_ref 2k
cref vin_ref 0 20p

vrx rx_drive 0 pwl(0 0 1u 0 1.002u {vdd})
rrx rx_drive rx_en 100
rstby stby 0 100

xdrv rx_en stby gate5 clamp vdd vdd5 0 gatedrv
xsw pad lna_in vin_ref gate5 clamp vdd 0 trsw
* the element as its port capacitance, since it has no DC path and its water line forces
* sub-nanosecond steps through all 5 ms
celement pad 0 1.3p
rbias lna_in vin_ref 2meg
cinput lna_in 0 1p

.control
save v(gate5)
tran 1u 5m 0 1u
meas tran gate5_on_v find v(gate5) at=20u
meas tran gate5_low_v min v(gate5) from=20u to=5m
let gate5_droop_mv = 1000 * (gate5_on_v - gate5_low_v)
echo "gate5_droop_mv = $&gate5_droop_mv"
.endc
.end
