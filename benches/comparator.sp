comparator offset by bisection against out_ref
.param mc_mm_switch=1

vsupply vdd 0 {vdd}

* out with its 10 pF routing load
vinp drivep 0 dc 0.5
vstep stepped drivep pwl(0 0 600n 0 601n 2m)
rinp stepped inp 200
cinp inp 0 10p

* out_ref from biasgen itself, so the comparator's reference sees the string's
* source resistance and the CORF decoupling, as in the channel
iiref vdd iref 10u
vstby stby 0 0
xbias iref stby vbp vbp vin_ref inn vcas vdd 0 biasgen
cw_out_ref inn 0 30f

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
save v(out) v(clk) v(vdd) v(inn)

* out_ref of this sample
op
let reference = v(inn)
set reference = $&reference
echo "out_ref_v = $reference"
destroy all
let low = -30m
let high = 30m

* one strobe a transient, and a positive offset means inp must sit above out_ref
repeat 13
  let middle = (low + high)/2
  let plus = $reference + middle
  alter vinp dc = $&plus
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
if abs(offset) > 29m
  echo "error: the bisection ended at its bound: one decision over 30 mV either way, or none within the strobe"
  quit 1
end
let offset_mv = 1e3*offset
echo "offset_mv = $&offset_mv"

* decision time at 1 mV overdrive: the first strobe sees 1 mV below the offset, the second 1 mV above
let plus = $reference + offset - 1m
alter vinp dc = $&plus
tran 0.1n 1.25u
let half = v(vdd)[0]/2
meas tran decision trig v(clk) val=$&half rise=2 targ v(out) val=$&half rise=1 td=1u
let decision_ns = 1e9*decision
echo "decision_ns = $&decision_ns"

* kickback on out_ref at the first strobe
meas tran reference_before find v(inn) at=99n
meas tran reference_low min v(inn) from=100n to=300n
meas tran reference_high max v(inn) from=100n to=300n
let kickback_mv = 1e3*(reference_before - reference_low)
if reference_high - reference_before > reference_before - reference_low
  let kickback_mv = 1e3*(reference_high - reference_before)
end
echo "kickback_mv = $&kickback_mv"
.endc
.end
