comparator decision time at 1 mV of differential input

vsupply vdd 0 {vdd}

* common mode at the channel's out_ref of each corner (comparator bench, biasgen schematic,
* middle of the sampled spread); biasgen is not drawn yet, so the level is set here from the
* corner's supply and temperature: tt 0.48 V, ss_cold 0.40 V, ss_hot 0.415 V, ff_hot 0.44 V,
* ff_cold 0.55 V
bcommon common 0 v = {vdd} < 1.7 ? (temper < 40 ? 0.40 : 0.415) : ({vdd} < 1.9 ? 0.48 : (temper < 40 ? 0.55 : 0.44))
rcommon common 0 1meg

* 1 mV below the threshold for the first strobe and 1 mV above for the second
vstep step 0 pwl(0 -0.5m 210n -0.5m 211n 0.5m)
edrivep drivep common step 0 1
edriven driven common step 0 -1
rinp drivep inp 1k
rinn driven inn 1k
cinp inp 0 10p
cinn inn 0 10p

* strobe of the 10 MHz clock with 1 ns edges
vclock clock 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
rclock clock clk 100

xdut inp inn clk out vdd 0 comparator
cout out 0 5f

.control
save v(out) v(clk) v(vdd) v(common)
tran 0.05n 420n
let level = v(vdd)[0]
let half = level / 2
let settled = 0.9 * level
let common_v = v(common)[0]
echo "common_v = $&common_v"
meas tran first_low find v(out) at=199n
meas tran decision trig v(clk) val=$&half rise=2 targ v(out) val=$&half rise=1 td=250n
meas tran settle trig v(clk) val=$&half rise=2 targ v(out) val=$&settled rise=1 td=250n
if first_low > half
  echo "error: the first strobe left out high"
  quit 1
end
let decision_ns = 1e9 * decision
let settle_ns = 1e9 * settle
echo "decision_ns = $&decision_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
