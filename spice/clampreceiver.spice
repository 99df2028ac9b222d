* clampreceiver channel

.subckt clampreceiver pad out rx_en stby trim4 trim3 trim2 trim1 trim0 trimh cmp_clk cmp_out iref vdd vdd5 vss
xchannel pad out out vbp vbp rx_en stby trim4 trim3 trim2 trim1 trim0 trimh cmp_clk cmp_out iref vdd vdd5 vss
+ clampreceiver_open
.ends

* the channel with its two loops brought out: the amplifier between core_out and out, the replica
* loop between the bias amplifier's output vbp_driver and the bias line vbp; clampreceiver joins both,
* and the loop and biasgen benches open one each
.subckt clampreceiver_open pad core_out out vbp_driver vbp rx_en stby trim4 trim3 trim2 trim1 trim0 trimh
+ cmp_clk cmp_out iref vdd vdd5 vss

* receive path
xdrv rx_en stby pad gate5 clamp vdd vdd5 vss gatedrv
xsw pad lna_in vin_ref gate5 clamp vdd vss trsw
xamp lna_in core_out out vin_ref vbp vcas trim_a trim_b vdd vss lna

* bias and trim
xbias iref stby vbp_driver vbp vin_ref out_ref vcas vdd vss biasgen
xdac trim4 trim3 trim2 trim1 trim0 trimh vbp trim_a trim_b vdd vss trimdac
xcmp out out_ref cmp_clk cmp_out vdd vss comparator

* estimated wire loads between blocks
cw_lna_in lna_in vss 15f
cw_out out vss 40f
cw_trim_a trim_a vss 20f
cw_trim_b trim_b vss 20f
cw_vin_ref vin_ref vss 30f
cw_out_ref out_ref vss 30f
cw_gate5 gate5 vss 10f
cw_vcas vcas vss 10f

.ends

.include lna.spice
