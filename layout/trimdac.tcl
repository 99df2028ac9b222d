# trimdac layout on the kit's device generators and two standard cells
# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/trimdac.tcl

set unit {w 4.5 l 5.1 nf 11}
set dummy_w 1
set switch {w 1 l 0.15 nf 2}

# strip nets of the four unit rows, bottom first; finger i lies between strips i and i + 1.
# two units of one group share a drain strip, and every group is point-symmetric about
# the array's centre but the 2-unit group, the 1-unit group and the half unit
set rows {
    {vdd vdd steer4 vdd steer3 vdd steer4 vdd steer3 vdd vdd vdd}
    {steer0 steer0 vdd steer4 vdd steer2 vdd steer4 vdd half steerh steerh}
    {vdd vdd steer1 vdd steer4 vdd steer2 vdd steer4 vdd vdd vdd}
    {vdd vdd vdd steer3 vdd steer4 vdd steer3 vdd steer4 vdd vdd}
}
# dummy fingers of each row, gates tied to the outer strip
set dummies {{0 9 10} {0 10} {0 9 10} {0 1 10}}
set offsets {-1.8 -0.9 0 0.9 1.8}

# metal3 trunks right of the array, vdd nearest the switches
set trunks {vbp_dac steer4 steer3 steer2 steer1 steer0 steerh vdd}
set trunk_left 1.0
set trunk_pitch 0.9
set bits {4 3 2 1 0 h}
set band_pitch 3.4
set ports {trim4 trim3 trim2 trim1 trim0 trimh vbp_dac trim_a trim_b vdd vss}

source [file join [file dirname [info script]] draw.tcl]
begin trimdac

proc label_at {net layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net center $layer
}

# mcon from a standard cell's li1 pin to a metal1 pad
proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
}

# gate pads of fingers first to last joined on metal1
proc gate_bar {centre pitch l first last bar_y} {
    set pad [expr {($l - 0.04) / 2.0}]
    rect metal1 [expr {$centre + ($first - 5) * $pitch - $pad}] [expr {$bar_y - 0.16}] \
        [expr {$centre + ($last - 5) * $pitch + $pad}] [expr {$bar_y + 0.16}]
}

# unit array
dict with unit {
    set pitch [expr {$l + 0.29}]
    set row_cell [device pfet_01v8_lvt w $w l $l nf $nf guard 1 topc 1 botc 1 viagl 80]
    set dummy_cell [device pfet_01v8_lvt w $dummy_w l $l nf $nf guard 1 topc 1 botc 1]
    lassign [half_size $row_cell] half_x half_row
    set half_dummy [half_height $dummy_cell]
    set centre [expr {-$half_x}]
    set left [expr {-2 * $half_x}]
    set strip_x {}
    for {set j 0} {$j <= $nf} {incr j} { lappend strip_x [expr {$centre + ($j - $nf / 2.0) * $pitch}] }

    # dummy rows below and above, every strip and gate on vdd
    set y $half_dummy
    set top_dummy [expr {2 * $half_dummy + 8 * $half_row + $half_dummy}]
    foreach row_y [list $y $top_dummy] {
        place $dummy_cell XD[expr {$row_y > $y ? "top" : "bottom"}] $centre $row_y
        set bar_y [expr {$row_y + $dummy_w / 2.0 + 0.32}]
        gate_bar $centre $pitch $l 0 [expr {$nf - 1}] $bar_y
        rect metal1 [expr {[lindex $strip_x 0] - 0.115}] [expr {$row_y - 0.16}] \
            [expr {$centre - 5 * $pitch}] [expr {$bar_y + 0.16}]
        foreach x $strip_x { via1 $x $row_y }
        track vdd $row_y [expr {[lindex $strip_x 0] - 0.3}]
    }

    set y [expr {2 * $half_dummy + $half_row}]
    set index 0
    foreach strips $rows fixed $dummies {
        place $row_cell XU$index $centre $y

        # strips onto one metal2 track per net, the ring onto vdd
        set nets [lsort -unique [lsearch -all -inline -not $strips half]]
        set nets [concat vdd [lsearch -all -inline -not $nets vdd]]
        set first_x [dict create]
        foreach net $nets offset [lrange $offsets 0 [expr {[llength $nets] - 1}]] {
            set track_y($net) [expr {$y + $offset}]
        }
        foreach net $strips x $strip_x {
            if {$net eq "half"} continue
            via1 $x $track_y($net)
            if {![dict exists $first_x $net]} { dict set first_x $net $x }
        }
        via1 $left $track_y(vdd)
        dict set first_x vdd $left
        foreach net $nets { track $net $track_y($net) [expr {[dict get $first_x $net] - 0.3}] }

        # gates of the units onto vbp_dac, dummies onto their outer strip
        set bar_y [expr {$y + $w / 2.0 + 0.32}]
        set active {}
        for {set i 0} {$i < $nf} {incr i} { if {$i ni $fixed} { lappend active $i } }
        set first [lindex $active 0]
        set last [lindex $active end]
        gate_bar $centre $pitch $l $first $last $bar_y
        set last_x [expr {$centre + ($last - 5) * $pitch}]
        via1 $last_x $bar_y
        track vbp_dac $bar_y [expr {$last_x - 0.3}]
        set left_group {}
        set right_group {}
        foreach i $fixed { if {$i < $first} { lappend left_group $i } else { lappend right_group $i } }
        if {[llength $left_group]} {
            gate_bar $centre $pitch $l 0 [lindex $left_group end] $bar_y
            rect metal1 [expr {[lindex $strip_x 0] - 0.115}] [expr {$y + $w / 2.0 - 0.3}] \
                [expr {$centre - 5 * $pitch}] [expr {$bar_y + 0.16}]
        }
        if {[llength $right_group]} {
            gate_bar $centre $pitch $l [lindex $right_group 0] [expr {$nf - 1}] $bar_y
            rect metal1 [expr {$centre + 5 * $pitch}] [expr {$y + $w / 2.0 - 0.3}] \
                [expr {[lindex $strip_x end] + 0.115}] [expr {$bar_y + 0.16}]
        }
        set y [expr {$y + 2 * $half_row}]
        incr index
    }
    set array_top [expr {4 * $half_dummy + 8 * $half_row}]
}

# switch pairs and their inverters, one band per bit; a band holds the pair, a tap cell
# and two inverters, and the pair's ring takes vdd from the band's vpwr rail
set x_switch [expr {[trunk_x vdd] + 2.3}]
set tap_x [expr {$x_switch + 1.8}]
set invert_x [expr {$tap_x + 0.46}]
set buffer_x [expr {$invert_x + 1.38}]
set right_x [expr {$buffer_x + 1.38}]
dict with switch {
    set switch_cell [device pfet_01v8 w $w l $l nf $nf guard 1 topc 1 botc 1 viagr 80]
}
set band_top [expr {$array_top / 2.0 + 2.5 * $band_pitch}]
set band 0
foreach bit $bits {
    set y [expr {$band_top - $band * $band_pitch}]
    set rail [expr {$y - 1.36}]
    place $switch_cell XS$bit $x_switch $y
    place sky130_fd_sc_hd__tapvpwrvgnd_1 XT$bit $tap_x $rail
    place sky130_fd_sc_hd__inv_1 XI$bit $invert_x $rail
    place sky130_fd_sc_hd__inv_1 XB$bit $buffer_x $rail

    # strips: trim_a and trim_b under their trunks, the steering node out to the left on metal4
    set a_x [expr {$x_switch - 0.48}]
    set b_x [expr {$x_switch + 0.48}]
    foreach x [list $a_x $b_x] {
        via1 $x [expr {$y + 0.25}]
        via2 $x [expr {$y + 0.25}]
    }
    lappend reach(trim_a) [expr {$y + 0.25}]
    lappend reach(trim_b) [expr {$y + 0.25}]
    set net [expr {$bit eq "h" ? "steerh" : "steer$bit"}]
    set landing [expr {$x_switch - 1.3}]
    via1 $x_switch [expr {$y - 0.25}]
    rect metal2 [expr {$landing - 0.3}] [expr {$y - 0.41}] [expr {$x_switch + 0.13}] [expr {$y - 0.09}]
    via2 $landing [expr {$y - 0.25}]
    via3 $landing [expr {$y - 0.25}]
    via3 [trunk_x $net] [expr {$y - 0.25}]
    rect metal4 [trunk_x $net] [expr {$y - 0.55}] $landing [expr {$y + 0.05}]
    lappend reach($net) [expr {$y - 0.25}]

    # inverter output to the trim_a switch gate (bottom pad), buffer output to the trim_b gate
    rect locali [expr {$invert_x + 1.0}] [expr {$rail + 1.075}] [expr {$invert_x + 1.75}] [expr {$rail + 1.315}]
    mcon [expr {$invert_x + 0.885}] [expr {$y - 0.8}]
    via1 [expr {$invert_x + 0.885}] [expr {$y - 0.8}]
    via1 [expr {$x_switch - 0.24}] [expr {$y - 0.83}]
    rect metal2 [expr {$x_switch - 0.4}] [expr {$y - 1.0}] [expr {$invert_x + 1.015}] [expr {$y - 0.63}]
    mcon [expr {$buffer_x + 0.885}] [expr {$y + 0.74}]
    via1 [expr {$buffer_x + 0.885}] [expr {$y + 0.74}]
    via1 [expr {$x_switch + 0.24}] [expr {$y + 0.83}]
    rect metal2 [expr {$x_switch + 0.1}] [expr {$y + 0.58}] [expr {$buffer_x + 1.015}] [expr {$y + 1.0}]

    # code input on the inverter's A pin
    mcon [expr {$invert_x + 0.485}] [expr {$rail + 1.195}]
    label_at trim$bit metal1 [expr {$invert_x + 0.485}] [expr {$rail + 1.195}]

    # vpwr rail into the switch ring and up to the vdd trunk on metal4
    rect metal1 [expr {$x_switch + 0.935}] [expr {$rail + 2.48}] $tap_x [expr {$rail + 2.96}]
    rect metal1 [expr {$x_switch + 0.935}] [expr {$y + 0.9}] [expr {$x_switch + 1.55}] [expr {$rail + 2.96}]
    set vdd_x [expr {$x_switch + 1.4}]
    via1 $vdd_x [expr {$y + 1.36}]
    via2 $vdd_x [expr {$y + 1.36}]
    via3 $vdd_x [expr {$y + 1.36}]
    via3 [trunk_x vdd] [expr {$y + 1.36}]
    rect metal4 [trunk_x vdd] [expr {$y + 1.06}] $vdd_x [expr {$y + 1.66}]
    lappend reach(vdd) [expr {$y + 1.36}]

    # vgnd rail out to the vss strap
    rect metal1 $right_x [expr {$rail - 0.24}] [expr {$right_x + 0.5}] [expr {$rail + 0.24}]
    via1 [expr {$right_x + 0.25}] $rail
    lappend reach(vss) $rail
    incr band
}

# one n-well over the switch column, bridged to each band's cell well
set band_bottom [expr {$band_top - ([llength $bits] - 1) * $band_pitch}]
rect nwell [expr {$x_switch - 1.315}] [expr {$band_bottom - 1.595}] [expr {$x_switch + 1.315}] [expr {$band_top + 1.595}]
for {set band 0} {$band < [llength $bits]} {incr band} {
    set y [expr {$band_top - $band * $band_pitch}]
    rect nwell [expr {$x_switch + 1.2}] [expr {$y - 0.055}] [expr {$tap_x + 0.1}] [expr {$y + 1.55}]
}

# trunks and port labels
foreach net $trunks {
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    set x [trunk_x $net]
    rect metal3 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {$high + 0.25}]
    set label($net) [list metal3 $x $high]
}
foreach net {trim_a trim_b} x [list [expr {$x_switch - 0.48}] [expr {$x_switch + 0.48}]] {
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    rect metal3 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {$high + 0.25}]
    set label($net) [list metal3 $x $high]
}
set low [tcl::mathfunc::min {*}$reach(vss)]
set high [tcl::mathfunc::max {*}$reach(vss)]
rect metal2 $right_x [expr {$low - 0.16}] [expr {$right_x + 0.5}] [expr {$high + 0.16}]
set label(vss) [list metal2 [expr {$right_x + 0.25}] $high]
foreach net {vbp_dac trim_a trim_b vdd vss} {
    label_at $net {*}$label($net)
}
set index 0
foreach net $ports {
    if {[info exists label($net)]} {
        lassign $label($net) layer x y
    } else {
        set bit [string range $net 4 end]
        set y [expr {$band_top - [lsearch $bits $bit] * $band_pitch - 1.36 + 1.195}]
        set x [expr {$invert_x + 0.485}]
    }
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    port make [incr index]
}

# the standard cells are written next to the generated devices
foreach cell {sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__inv_1} { cellname filepath $cell trimdac_devices }

finish
quit -noprompt
