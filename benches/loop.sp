amplifier loop broken at out, tian's two injections, every load in place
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

vsource source 0 0
rsource source coupled 200
ccouple coupled pad 1u

xdut pad core_out out vbp vbp rx_en stby trim4 trim3 trim2 trim1 trim0 trimh cmp_clk cmp_out iref vdd vdd5 0
+ clampreceiver_open
cload out 0 10p
ccmp cmp_out 0 5f

* probe: series voltage from core_out to out, shunt current into out
vprobe core_out out dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
save v(out) i(vprobe)
ac dec 40 10k 1g
let v_voltage = v(out)
let i_voltage = i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10k 1g
let v_current = v(out)
let i_current = i(vprobe)

* return ratio, positive for negative feedback
let t = -1/(1 - 1/(2*(ac1.i_voltage*v_current - ac1.v_voltage*i_current) - ac1.v_voltage - i_current))
let t_db = db(t)
let t_deg = 180/pi*cph(t)
meas ac loop_gain_db find t_db at=10k
meas ac crossover when t_db = 0
meas ac crossover_deg find t_deg at=crossover
let pm_deg = 180 + crossover_deg
let crossover_mhz = crossover/1e6
echo "crossover_mhz = $&crossover_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
