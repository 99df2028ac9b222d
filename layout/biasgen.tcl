# biasgen layout on the kit's device generators
# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/biasgen.tcl

# metal3 trunks run in a channel between two columns of rows. The pfets stand left of it,
# the nfets and resistors right of it, and every row reaches its trunks on metal2
set trunks {ota_a rtail ota_tail stby_b vbp out_ref vbp_dac vcas pmirror vdd drop stby vgs iref vin_ref vss}
set ports {iref stby vbp vbp_dac vin_ref out_ref vcas vdd vss}
set trunk_pitch 0.8
set first_trunk 1.5
set gap 2.0
set well_gap 2.8

source [file join [file dirname [info script]] draw.tcl]
begin biasgen

# vss, the last trunk, stands further off because the right capacitors' plates join it
proc trunk_x {net} {
    global trunks trunk_pitch first_trunk
    set index [lsearch $trunks $net]
    expr {$first_trunk + $index * $trunk_pitch + ($index == [llength $trunks] - 1 ? 0.3 : 0)}
}

set column_right [expr {[trunk_x [lindex $trunks end]] + 1.5}]

# a metal2 track from the far end of a row to its net's trunk. Every track is kept and a
# track of another net at the same height is reported, because the two short without any
# drc error
proc route {net y x_far} {
    global reach routes
    set x [trunk_x $net]
    set low [expr {min($x_far, $x - 0.3)}]
    set high [expr {max($x_far, $x + 0.3)}]
    set near 0
    foreach other $routes {
        lassign $other other_net other_y other_low other_high
        set overlap [expr {$other_low < $high && $low < $other_high}]
        if {$other_net ne $net && abs($other_y - $y) < 0.47 && $overlap} {
            puts "clash: $net at $y with $other_net at $other_y"
        }
        # a track of the same net close by is joined to this one, with one via to the trunk
        if {$other_net eq $net && abs($other_y - $y) < 0.7 && $overlap} {
            rect metal2 [expr {max($low, $other_low)}] [expr {min($y, $other_y) - 0.16}] \
                [expr {min($high, $other_high)}] [expr {max($y, $other_y) + 0.16}]
            set near 1
        }
    }
    lappend routes [list $net $y $low $high]
    rect metal2 $low [expr {$y - 0.16}] $high [expr {$y + 0.16}]
    if {!$near} { via2 $x $y }
    lappend reach($net) $y
}
set routes {}

# mos_row of draw.tcl for either column. A left row ends at x = edge and a right row
# starts there, with dummies at both ends unless dummies is 0
proc row {column edge type y w l devices nets {dummies 1}} {
    set dummy_cell [device $type w $w l $l nf 1 guard 1 topc 1 botc 1]
    set tie_cell [device $type w $w l $l nf 1 guard 1 topc 1 botc 1 viagl 80]
    set dummy_half [half_width $dummy_cell]
    set width [expr {$dummies ? 4 * $dummy_half : 0}]
    set first 1
    foreach entry $devices {
        lassign $entry name nf - side
        set ring [expr {$first && !$dummies ? {viagl 80} : {}}]
        set cell($name) [device $type w $w l $l nf $nf guard 1 {*}[contacts $l $side] {*}$ring]
        set half($name) [half_width $cell($name)]
        set width [expr {$width + 2 * $half($name)}]
        set first 0
    }
    foreach pair $nets { set track_y([lindex $pair 0]) [expr {$y + [lindex $pair 1]}] }
    set supply [lindex $nets 0 0]
    set left [expr {$column eq "left" ? $edge - $width : $edge}]
    set first [lindex $devices 0 0]

    set x $left
    if {$dummies} {
        set x [expr {$x + $dummy_half}]
        place $tie_cell X${first}_dummy_left $x $y
        dummy $x $y $w $l $track_y($supply)
        set x [expr {$x + $dummy_half}]
    }
    via1 $left $track_y($supply)
    foreach entry $devices {
        lassign $entry name nf gate_net side source_net drain_net
        set x [expr {$x + $half($name)}]
        place $cell($name) X$name $x $y
        set bar_y [strap $x $y $w $l $nf $track_y($source_net) $track_y($drain_net) $side 1]
        set gate_track($gate_net) $bar_y
        set x [expr {$x + $half($name)}]
    }
    if {$dummies} {
        set x [expr {$x + $dummy_half}]
        place $dummy_cell X${first}_dummy_right $x $y
        dummy $x $y $w $l $track_y($supply)
    }

    set far [expr {$column eq "left" ? $left - 0.3 : $left + $width + 0.3}]
    foreach net [array names track_y] { route $net $track_y($net) $far }
    foreach net [array names gate_track] { route $net $gate_track($net) $far }
    return $width
}

# a short gate's unused pad alone is under the metal1 minimum area, so it is not drawn
proc contacts {l side} {
    if {$l >= 0.5} { return {topc 1 botc 1} }
    expr {$side > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}
}

proc row_half_height {type w l} {
    half_height [device $type w $w l $l nf 1 guard 1 topc 1 botc 1]
}

# a serpentine of nx resistor bodies in one ring, their heads joined on metal1 in turn and
# the first body's free head on start_side (1 top, -1 bottom)
proc serpentine {x y type l nx start_side} {
    global body_pitch
    set cell [device $type l $l nx $nx viagr 100]
    place $cell X${type}_[expr {round($y)}] $x $y
    set pitch $body_pitch($type)
    set head [expr {$l / 2.0 + 1.0}]
    set side [expr {-$start_side}]
    for {set i 0} {$i < $nx - 1} {incr i} {
        set a [expr {$x + ($i - ($nx - 1) / 2.0) * $pitch}]
        set b [expr {$a + $pitch}]
        set pad_y [expr {$y + $side * $head}]
        rect metal1 [expr {$a - 0.3}] [expr {$pad_y - 0.4}] [expr {$b + 0.3}] [expr {$pad_y + 0.4}]
        set side [expr {-$side}]
    }
}
set body_pitch(res_high_po_2p85) 3.33
set body_pitch(res_high_po_1p41) 1.89

proc body_x {x nx type i} {
    global body_pitch
    expr {$x + ($i - ($nx - 1) / 2.0) * $body_pitch($type)}
}

# left column: out_ref's capacitor, iref's pmos mirror, replica tail, pair and dac share,
# the loop amplifier's loads and the standby pull-ups
set y 0

# out_ref's capacitor, pfet rows with the well, the strips and the ring on vss, so that
# the gate on out_ref accumulates the well
set half_row [row_half_height pfet_01v8 10 8]
foreach part {1 2} {
    set y [expr {$y - $half_row}]
    row left 0 pfet_01v8 $y 10 8 [list [list MCO_$part 4 out_ref 1 vss vss]] {{vss 3.0}} 0
    set y [expr {$y - $half_row - $gap}]
}

# mirror rows, each one the other mirrored, diode in the middle
set half_row [row_half_height pfet_01v8 4 2]
foreach {part pattern} {1 {3 2 1 2 2} 2 {2 2 1 2 3}} {
    set y [expr {$y - $half_row}]
    lassign $pattern a b c d e
    row left 0 pfet_01v8 $y 4 2 [list \
        [list MP2_${part}a $a pmirror 1 vdd vcas] \
        [list MP1_${part}a $b pmirror 1 vdd vgs] \
        [list MP0_$part $c pmirror 1 vdd pmirror] \
        [list MP1_${part}b $d pmirror 1 vdd vgs] \
        [list MP2_${part}b $e pmirror 1 vdd vcas]] \
        {{vdd 1.2} {pmirror 0.4} {vgs -0.4} {vcas -1.2}}
    set y [expr {$y - $half_row - $gap}]
}

# replica pair next to the channel, replica tail and dac share outside it, in one band
set half_row [row_half_height pfet_01v8_lvt 10 1]
set y [expr {$y - $half_row}]
set width [row left 0 pfet_01v8 $y 5 0.5 {{MRP 2 vin_ref -1 rtail drop}} {{rtail 1.5} {drop -1.5}}]
set edge [expr {-$width - $well_gap}]
set width [row left $edge pfet_01v8_lvt $y 10 1 {{MRT 2 vbp_dac 1 vdd rtail}} {{vdd 3.0} {rtail -3.6}}]
set edge [expr {$edge - $width - $well_gap}]
row left $edge pfet_01v8_lvt $y 7.09 5.1 {{MRD 1 vbp_dac 1 vdd drop}} {{vdd 3.0} {drop -2.0}} 0
set y [expr {$y - $half_row - $gap}]

# loop amplifier loads next to the channel, standby pull-ups outside them and 1.8 um lower
set half_row [row_half_height pfet_01v8 4 1]
set y [expr {$y - $half_row}]
set width [row left 0 pfet_01v8 $y 4 1 {{MA3 1 ota_a 1 vdd ota_a} {MA4 1 ota_a 1 vdd vbp}} \
    {{vdd 1.2} {ota_a 0} {vbp -1.2}}]
set edge [expr {-$width - $well_gap}]
row left $edge pfet_01v8 [expr {$y - 1.8}] 2 0.15 {{MSBP 1 stby 1 vdd stby_b} {MSV 1 stby_b -1 vdd vbp}} \
    {{vdd -0.6} {stby_b 0} {vbp 0.6}} 0
set y [expr {$y - 3.1 - $gap}]

# right column: replica load, nmos mirror, loop amplifier pair, replicas of V_GS and the
# cascode, standby pull-downs and the reference string. The column stands 0.85 um lower,
# where none of its tracks meets a left track of another net in the channel (the trunk
# order is chosen for the same reason)
set x0 $column_right
set row_gap 1.5
set right_shift -0.85
set load_nx 10
set cell [device res_high_po_2p85 l 10.2 nx $load_nx viagr 100]
set half [half_width $cell]
set load_half_height [half_height $cell]
set head [expr {10.2 / 2.0 + 1.0}]
set x [expr {$x0 + $half}]

# replica load in two rows with their bodies in the same places. drop enters the first
# body's bottom head in the upper row, the last body's bottom head goes down to the lower
# row, and the lower row's first body ends on vss at its top head, as does each ring
set y [expr {-$load_half_height + $right_shift}]
serpentine $x $y res_high_po_2p85 10.2 $load_nx -1
set first_x [body_x $x $load_nx res_high_po_2p85 0]
set last_x [body_x $x $load_nx res_high_po_2p85 [expr {$load_nx - 1}]]
via1 $first_x [expr {$y - $head}]
route drop [expr {$y - $head}] [expr {$first_x + 0.3}]
via1 [expr {$x + $half}] [expr {$y + $head}]
route vss [expr {$y + $head}] [expr {$x + $half + 0.3}]
set upper_y $y

set y [expr {$y - 2 * $load_half_height - $row_gap}]
serpentine $x $y res_high_po_2p85 10.2 $load_nx 1
rect metal1 [expr {$last_x - 0.3}] [expr {$y + $head - 0.4}] [expr {$last_x + 0.3}] [expr {$upper_y - $head + 0.4}]
via1 $first_x [expr {$y + $head}]
via1 [expr {$x + $half}] [expr {$y + $head}]
route vss [expr {$y + $head}] [expr {$x + $half + 0.3}]
set y [expr {$y - $load_half_height - $row_gap}]

# nmos mirror, the three devices' fingers in turn
set half_row [row_half_height nfet_01v8 6 2]
set y [expr {$y - $half_row}]
set devices {}
foreach part {1 2} {
    lappend devices [list MN1_$part 1 iref 1 vss pmirror] [list MN0_$part 1 iref 1 vss iref] \
        [list MN2_$part 1 iref 1 vss ota_tail]
}
row right $x0 nfet_01v8 $y 6 2 $devices {{vss 1.8} {iref 0.6} {pmirror -0.6} {ota_tail -1.8}}
set y [expr {$y - $half_row - $row_gap}]

# loop amplifier pair next to the channel, the V_GS replica outside it
set half_row [row_half_height nfet_01v8_lvt 5.7 0.5]
set y [expr {$y - $half_row}]
set width [row right $x0 nfet_01v8_lvt $y 4 1 {{MA1 3 drop 1 ota_tail ota_a} {MA2 3 vgs -1 ota_tail vbp}} \
    {{vss 1.2} {ota_tail 0.4} {ota_a -0.4} {vbp -1.2}}]
set edge [expr {$x0 + $width + $row_gap}]
row right $edge nfet_01v8_lvt $y 5.7 0.5 {{MRN 1 vgs 1 vss vgs}} {{vss 1.2} {vgs -2.32}}
set y [expr {$y - $half_row - $row_gap}]

# standby pull-downs, the second pair 1.8 um lower so that its tracks pass the first's
set half_row [row_half_height nfet_01v8 2 0.15]
set y [expr {$y - $half_row}]
set width [row right $x0 nfet_01v8 $y 2 0.15 {{MSBN 1 stby 1 vss stby_b} {MSI 1 stby 1 vss iref}} \
    {{vss 0.6} {stby_b 0} {iref -0.6}} 0]
set edge [expr {$x0 + $width + $row_gap}]
row right $edge nfet_01v8 [expr {$y - 1.8}] 2 0.15 {{MSC 1 stby -1 vss vcas} {MST 1 stby -1 vss ota_tail}} \
    {{vss 0.6} {vcas 0} {ota_tail -0.6}} 0
set y [expr {$y - $half_row - 1.8 - $row_gap}]

# reference string next to the channel, with out_ref at the first body, vin_ref between
# the last two and vss at the last, and the cascode replica outside it
set string_l 2.79
set string_nx 11
set cell [device res_high_po_1p41 l $string_l nx $string_nx viagr 100]
set half [half_width $cell]
set half_row [half_height $cell]
set y [expr {$y - $half_row}]
set x [expr {$x0 + $half}]
serpentine $x $y res_high_po_1p41 $string_l $string_nx 1
set head [expr {$string_l / 2.0 + 1.0}]
set first_x [body_x $x $string_nx res_high_po_1p41 0]
set tap_x [body_x $x $string_nx res_high_po_1p41 [expr {$string_nx - 1}]]
via1 $first_x [expr {$y + $head + 0.5}]
route out_ref [expr {$y + $head + 0.5}] [expr {$first_x + 0.3}]
via1 $tap_x [expr {$y + $head - 0.5}]
route vin_ref [expr {$y + $head - 0.5}] [expr {$tap_x + 0.3}]
via1 $tap_x [expr {$y - $head}]
via1 [expr {$x + $half}] [expr {$y - $head}]
route vss [expr {$y - $head}] [expr {$x + $half + 0.3}]
set edge [expr {$x0 + 2 * $half + $row_gap}]
row right $edge nfet_01v8_lvt $y 3 0.5 {{MNCR 2 vcas -1 out_ref vcas}} {{vss 0.9} {out_ref 0} {vcas -0.9}}
set y [expr {$y - $half_row - $row_gap}]

# mim capacitors over both columns with their bottom plates on vss. The left ones reach
# vss on metal4 from their bottom plate contacts and the right ones through a metal3 plate
# next to the vss trunk. Every top plate reaches its trunk on metal4 above the capacitor
set cell [device cap_mim_m3_1 w 30 l 30]
set plate_half 15.93
set plate_top 15.2
set top_plate 14.805
set contact_x 15.67
set left_x [expr {-$plate_half - 0.3}]
set right_x [expr {[trunk_x vss] + 1.65 + $plate_half}]
set upper_y [expr {-$plate_top - 0.5}]
set lower_y [expr {$upper_y - 2 * $plate_top - 1.5}]

proc top_strap {net x y} {
    global top_plate plate_top reach
    set strap_y [expr {$y + $plate_top + 0.75}]
    set trunk [trunk_x $net]
    rect metal4 [expr {$x - 0.3}] [expr {$y + $top_plate - 1.0}] [expr {$x + 0.3}] [expr {$strap_y + 0.3}]
    rect metal4 [expr {min($x, $trunk) - 0.3}] [expr {$strap_y - 0.3}] [expr {max($x, $trunk) + 0.3}] [expr {$strap_y + 0.3}]
    via3 $trunk $strap_y
    lappend reach($net) $strap_y
}

foreach {name net x y} [list CORF1 out_ref $left_x $upper_y CVC vcas $left_x $lower_y \
        CORF2 out_ref $right_x $upper_y CVG vgs $right_x $lower_y] {
    place $cell X$name $x $y
    if {$x < 0} {
        top_strap $net [expr {$x + 12.0}] $y
        rect metal4 [expr {$x + $contact_x - 0.24}] [expr {$y - 0.3}] [expr {[trunk_x vss] + 0.3}] [expr {$y + 0.3}]
        via3 [trunk_x vss] $y
    } else {
        top_strap $net [expr {$x - 12.0}] $y
        rect metal3 [expr {[trunk_x vss] - 0.25}] [expr {$y - $plate_top}] [expr {$x - $plate_half + 0.1}] [expr {$y + $plate_top}]
    }
    lappend reach(vss) $y
}

# trunks and port labels
trunks_and_ports

finish
quit -noprompt
