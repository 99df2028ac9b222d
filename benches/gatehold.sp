gate5 held through a long receive
.include spice/lna.spice
vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}
iiref vdd iref 10u

vrx rx_drive 0 pwl(0 0 1u 0 1.002u {vdd})
rrx rx_drive rx_en 100
rstby stby 0 100

* vin_ref from biasgen as in the channel, with the amplifier on lna_in and the amplifier's tail
* and the trim DAC on vbp, because the bias loop needs its load to settle
xbias iref stby vbp vbp vin_ref out_ref vcas vdd 0 biasgen
cw_vin_ref vin_ref 0 30f
xamp lna_in out out vin_ref vbp vcas trim_a trim_b vdd 0 lna
xdac trim4 0 0 0 0 0 vbp trim_a trim_b vdd 0 trimdac
rtrim4 trim4 vdd 100
cload out 0 10p

xdrv rx_en stby pad gate5 clamp vdd vdd5 0 gatedrv
xsw pad lna_in vin_ref gate5 clamp vdd 0 trsw
cw_gate5 gate5 0 10f

* the element as its port capacitance: it has no DC path, and its water line forces
* sub-nanosecond steps through all 5 ms
celement pad 0 1.3p

.control
save v(gate5) v(xdrv.vlim)

* droop below the on-level vlim, which the junctions of the switch, the driver and its
* pull-downs draw through the pull-up at the corner's temperature
tran 1u 5m 0 1u
let below = v(xdrv.vlim) - v(gate5)
meas tran gate5_on_v find v(gate5) at=20u
meas tran gate5_low_v min v(gate5) from=20u to=5m
meas tran gate5_below_v max below from=20u to=5m
let gate5_droop_mv = 1000 * max(gate5_below_v, gate5_on_v - gate5_low_v)
echo "gate5_droop_mv = $&gate5_droop_mv"
.endc
.end
