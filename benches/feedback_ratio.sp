lna_feedback divider ratio at the output's common mode
vdrive drive 0 pwl(0 0 100n 0.5)
rdrive drive out 50
cload out 0 10p
xdut out inn 0 lna_feedback

* the core's input gates and wiring on inn
cinn inn 0 0.2p

.control
save v(out) v(inn)
tran 10n 2u
meas tran out_v find v(out) at=2u
meas tran inn_v find v(inn) at=2u
let rf_over_rg = out_v / inn_v - 1
echo "rf_over_rg = $&rf_over_rg"
.endc
.end
