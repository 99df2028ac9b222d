* ratings test deck
.include cells.spice

* every test judges one instance, so the instances share nets
xthin_n drain 0 0 0 thin_n
xthin_p drain gate vdd vdd thin_p
xthin_four drain gate source well thin_n
xthick_n drain gate source source thick_n
xthick_p drain gate source source thick_p
xthick_well drain gate source well thick_p
xthick_n_well drain gate source well thick_n

xup low high pair_up
xdown low high pair_down

xhier in gnd out vdd
+ chain w = 2
+ l=0.5
vsupply vdd 0 1.8

xdivider in 0 divider
xkeyed low high keyed
xnative low high native

.control
tran 10n 4u
write ratings.raw
.endc
.end
