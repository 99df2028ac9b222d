tail current that biasgen sets, into a kit copy of the amplifier's tail and input pair
vdd vdd 0 pwl(0 0 1u {vdd})
iiref vdd iref pwl(0 0 1u 10u)
vstby stby 0 0

xdut iref stby vbp vbp vin_ref out_ref vcas vdd 0 biasgen

* tail of 40 fingers of 10/1, the pair's eight halves of 5/0.5 at vin_ref with their
* drains at the loads' drop, so the tail node sits where it does in the amplifier
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=40
+ ad=116 as=116 pd=451.6 ps=451.6 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
vmeter tail tail_node 0
xpair drop vin_ref tail_node tail_node sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=32
+ ad=46.4 as=46.4 pd=192.6 ps=192.6 nrd=0.0018 nrs=0.0018 sa=0 sb=0 sd=0
xload drop 0 0 sky130_fd_pr__res_high_po_2p85 l=10.2 mult=1

* the trim dac's 31.5 units of 4.5/5.1 on vbp, draining into the other load
xunits trim vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=141.75 l=5.1 nf=31
+ ad=41.1 as=41.1 pd=299.5 ps=299.5 nrd=0.002 nrs=0.002 sa=0 sb=0 sd=0
xtrim trim 0 0 sky130_fd_pr__res_high_po_2p85 l=10.2 mult=1

* comparator input on out_ref, cascode gates on vcas, wires as estimated in the channel
xcompare 0 out_ref 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4
+ ad=11.6 as=11.6 pd=47 ps=47 nrd=0.007 nrs=0.007 sa=0 sb=0 sd=0
xcascode 0 vcas 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=3
+ ad=3.5 as=3.5 pd=17 ps=17 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0
cw_vin_ref vin_ref 0 30f
cw_out_ref out_ref 0 30f
cw_vcas vcas 0 10f

.control
save i(vmeter) v(vin_ref) v(out_ref) v(tail_node)
tran 10n 20u
meas tran tail_a avg i(vmeter) from=18u to=20u
meas tran tail_v find v(tail_node) at=20u
meas tran vin_ref_v find v(vin_ref) at=20u
meas tran out_ref_v find v(out_ref) at=20u
let tail_ua = 1e6*tail_a
echo "tail_ua = $&tail_ua"
echo "tail_node_v = $&tail_v"
let vin_ref_mv = 1e3*vin_ref_v
echo "vin_ref_mv = $&vin_ref_mv"
echo "out_ref_v = $&out_ref_v"
.endc
.end
