comparator decision time at 1 mV of differential input

vsupply vdd 0 {vdd}

* inputs about 0.5 V, 1 mV below the threshold for the first strobe and 1 mV above for the second
vinp drivep 0 pwl(0 0.4995 210n 0.4995 211n 0.5005)
vinn driven 0 pwl(0 0.5005 210n 0.5005 211n 0.4995)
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
save v(out) v(clk) v(vdd)
tran 0.05n 420n
let level = v(vdd)[0]
let half = level / 2
let settled = 0.9 * level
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
