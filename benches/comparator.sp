comparator offset by bisection against out_ref
.param mc_mm_switch=1

vsupply vdd 0 {vdd}

* out with its 10 pF routing load, out_ref from a decoupled string tap
vinp drivep 0 dc 0.5
vinn driven 0 dc 0.5
vstep stepped drivep pwl(0 0 600n 0 601n 2m)
rinp stepped inp 200
cinp inp 0 10p
rinn driven inn 2k
cinn inn 0 10p

* strobe from the logic through a kit gate, one 10 MHz cycle high in ten
vclock clock 0 pulse(0 {vdd} 100n 1n 1n 99n 1u)
rclock clock clockr 1k
xclock clockr 0 0 vdd vdd clockb sky130_fd_sc_hd__inv_1
xstrobe clockb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

xdut inp inn clk out vdd 0 comparator

* next stage: kit gate into the logic's input bridge
xload out 0 0 vdd vdd cmp_out sky130_fd_sc_hd__buf_1
abridge [cmp_out] [cmp_digital] logic_in
.model logic_in adc_bridge in_low=0.6 in_high=1.2

.control
save v(out) v(clk) v(vdd)
let common = 0.5
let low = -30m
let high = 30m

* one strobe a transient, and a positive offset means inp must sit above inn
repeat 13
  let middle = (low + high)/2
  let plus = common + middle/2
  let minus = common - middle/2
  alter vinp dc = $&plus
  alter vinn dc = $&minus
  tran 0.1n 300n
  let decided = v(out)[length(v(out)) - 1]/v(vdd)[0]
  set decided = $&decided
  setplot const
  if $decided > 0.5
    let high = middle
  else
    let low = middle
  end
  destroy all
end
let offset = (low + high)/2
let offset_mv = 1e3*offset
echo "offset_mv = $&offset_mv"

* decision time at 1 mV overdrive: the first strobe sees 1 mV below the offset, the second 1 mV above
let plus = common + offset/2 - 1m
let minus = common - offset/2
alter vinp dc = $&plus
alter vinn dc = $&minus
tran 0.1n 1.25u
let half = v(vdd)[0]/2
meas tran decision trig v(clk) val=$&half rise=2 targ v(out) val=$&half rise=1 td=1u
let decision_ns = 1e9*decision
echo "decision_ns = $&decision_ns"
.endc
.end
