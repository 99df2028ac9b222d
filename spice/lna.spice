* readout amplifier: lna_core with its feedback and input bias

* core_out and out are one net in the channel
.subckt lna lna_in core_out out vin_ref vbp vcas trim_a trim_b vdd vss
xcore lna_in inn core_out vbp vcas trim_a trim_b vdd vss lna_core
xfeedback out inn vss lna_feedback
xbias lna_in vin_ref vss lna_bias
* estimated wire load
cw_inn inn vss 10f
.ends
