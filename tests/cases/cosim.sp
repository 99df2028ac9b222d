d_cosim of one buffered input, for the trim bench's reading of ngspice's log
vclock clock 0 pulse(0 1.8 5n 1n 1n 4n 10n)
abridge [clock] [clock_digital] logic_in
acopy [clock_digital] [copy_digital] copy
aout [copy_digital] [copy] logic_out
.model logic_in adc_bridge in_low=0.6 in_high=1.2
.model logic_out dac_bridge out_low=0 out_high=1.8
.model copy d_cosim simulation="ivlng" sim_args=["cosim.vvp"]

.control
set num_threads=1
tran 1n 50n
meas tran copy_high max v(copy)
echo "result copy_high $&copy_high"
.endc
.end
