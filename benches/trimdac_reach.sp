trim dac reach from code 16 with trim_a and trim_b held at the amplifier's load level

vsupply vdd 0 {vdd}

* vbp from a diode-connected unit at the channel's unit current at tt (vbp 1.127 V there), through
* its line; a fixed vbp would move the unit current tenfold between the slow and fast corners
ibias bias 0 0.937u
xdiode bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=5.1 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
+ nrd=0.0644 nrs=0.0644 sa=0 sb=0 sd=0 mult=1 m=1
rbias bias vbp 10k

* trim_a and trim_b at the load drop of the amplifier (0.69 V at tt)
vload_a trim_a 0 0.69
vload_b trim_b 0 0.69

vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtrimh trimh 0 0

xdut trim4 trim3 trim2 trim1 trim0 trimh vbp trim_a trim_b vdd 0 trimdac

.control
save i(vload_a) i(vload_b) v(vdd)

* code 16, then 31, then 0; trimh low puts the half unit on trim_b
op
let difference = i(vload_a) - i(vload_b)
set centre = $&difference
let level = v(vdd)
set high = $&level

foreach bit 3 2 1 0
  alter vtrim$bit dc = $high
end
op
let difference = i(vload_a) - i(vload_b)
set top = $&difference

foreach bit 4 3 2 1 0
  alter vtrim$bit dc = 0
end
op
let difference = i(vload_a) - i(vload_b)
set bottom = $&difference

let unit_ua = 1e6 * ($top - $bottom) / 62
let reach_up_ua = 1e6 * ($top - $centre)
let reach_down_ua = 1e6 * ($centre - $bottom)
let reach_ua = min(reach_up_ua, reach_down_ua)
echo "unit_ua = $&unit_ua"
echo "reach_up_ua = $&reach_up_ua"
echo "reach_down_ua = $&reach_down_ua"
echo "reach_ua = $&reach_ua"
.endc
.end
