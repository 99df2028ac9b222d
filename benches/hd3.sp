third harmonic at 400 mVpp out, 3.5 MHz
.include spice/clampreceiver.spice

.param tone=0.02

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

vsource source 0 dc 0 ac 1 sin(0 {tone} 3.5meg)
rsource source coupled 200
ccouple coupled pad 1u

xdut pad out rx_en stby trim4 trim3 trim2 trim1 trim0 trimh cmp_clk cmp_out iref vdd vdd5 0 clampreceiver
cload out 0 10p
ccmp cmp_out 0 5f

.control
set wr_singlescale
set wr_vecnames

* source level for 400 mVpp at out from the small-signal gain
ac lin 1 3.5meg 3.5meg
let level = 0.2 / mag(v(out))
alterparam tone = $&level
reset

save v(out)
tran 0.5n 4u
linearize v(out)
wrdata hd3.txt v(out)
.endc
.end
