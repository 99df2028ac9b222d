gate driver alone: gate5 on-level and the make-before-break fall into the switch
vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}

* receive from 2.5 us, transmit entry at 4 us
vrx rx_drive 0 pwl(0 0 2.5u 0 2.502u {vdd} 4u {vdd} 4.002u 0)
rrx rx_drive rx_en 100
rstby stby 0 100

* vin_ref as the bias generator presents it
vref ref_source 0 0.045
rref ref_source vin_ref 2k
cref vin_ref 0 50p
rbias lna_in vin_ref 2meg
cinput lna_in 0 1p

xdrv rx_en stby pad gate5 clamp vdd vdd5 0 gatedrv
xsw pad lna_in vin_ref gate5 clamp vdd 0 trsw
cw_gate5 gate5 0 10f
celement pad 0 1.3p

.control
save v(gate5) v(clamp) v(rx_en) v(lna_in) v(pad) v(vdd)
tran 0.1n 4.3u

meas tran gate5_on_v find v(gate5) at=3.9u
let half_vdd = 0.5 * v(vdd)[0]
meas tran rx_fall_s when v(rx_en)=half_vdd fall=1
meas tran clamp_on_s when v(clamp)=half_vdd rise=last
let high_level = 0.9 * gate5_on_v
meas tran gate5_leave_s when v(gate5)=high_level fall=last
meas tran gate5_down_s when v(gate5)=0.1 fall=last
let fall_ns = 1e9 * (gate5_down_s - rx_fall_s)
let clamp_lead_ns = 1e9 * (gate5_leave_s - clamp_on_s)
print fall_ns clamp_lead_ns
meas tran input_min_v min v(lna_in) from=3.9u to=4.3u
meas tran pad_min_v min v(pad) from=3.9u to=4.3u
.endc
.end
