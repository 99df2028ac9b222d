# drawing procedures shared by the layout scripts, coordinates in um on the 5 nm grid;
# a script sets its cell with begin, and ends with finish
proc um {value} { format %.3fum [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 on a 0.23 um strip: metal1 runs 0.03 um past the cut area along the strip
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.16}] [expr {$x + 0.3}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# one generated cell for each parameter set
proc device {type args} {
    global made top
    set key [concat $type $args]
    if {![info exists made($key)]} {
        load $top
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
        load $top
    }
    return $made($key)
}

# half the generator's fixed bounding box, the pitch at which devices abut
proc half_size {cell} {
    global top
    load $cell
    lassign [property FIXED_BBOX] left bottom right upper
    load $top
    list [expr {($right - $left) / 400.0}] [expr {($upper - $bottom) / 400.0}]
}

proc half_width {cell} { lindex [half_size $cell] 0 }

proc half_height {cell} { lindex [half_size $cell] 1 }

proc place {cell name x y} {
    global top
    load $top
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# straps of one mos placed at x y: strips alternate between source_y and drain_y tracks,
# the gate bar is drawn on the top (side 1) or bottom (side -1) pads
proc strap {x y w l nf source_y drain_y side gate_via} {
    set pitch [expr {$l + 0.29}]
    for {set i 0} {$i <= $nf} {incr i} {
        set strip [expr {$x + ($i - $nf / 2.0) * $pitch}]
        via1 $strip [expr {$i % 2 ? $drain_y : $source_y}]
    }
    set bar_y [expr {$y + $side * ($w / 2.0 + 0.32)}]
    set first [expr {$x + (0.5 - $nf / 2.0) * $pitch}]
    set last [expr {$x + ($nf - 0.5 - $nf / 2.0) * $pitch}]
    set pad [expr {($l - 0.04) / 2.0}]
    rect metal1 [expr {$first - $pad}] [expr {$bar_y - 0.16}] [expr {$last + $pad}] [expr {$bar_y + 0.16}]
    if {$gate_via} {
        for {set j 0} {$j < $nf} {incr j} {
            via1 [expr {$first + $j * $pitch}] $bar_y
        }
    }
    return $bar_y
}

# a dummy: every strip on the supply track, the gate bar joined to the first strip
proc dummy {x y w l supply_y} {
    set bar_y [strap $x $y $w $l 1 $supply_y $supply_y 1 0]
    set strip [expr {$x - ($l + 0.29) / 2.0}]
    rect metal1 [expr {$strip - 0.115}] [expr {$y + $w / 2.0 - 0.3}] $x [expr {$bar_y + 0.16}]
}

# a row of mos halves between two dummies, right edge at x = 0; devices is a list of
# {name nf gate_net gate_side source_net drain_net}, nets is a list of {net y_offset}
# of the row's source and drain tracks, the first being the ring and dummy supply
proc mos_row {type y w l devices nets} {
    set dummy_cell [device $type w $w l $l nf 1 guard 1 topc 1 botc 1]
    # ring metal on 80% of the side only: full sides put the corner contacts of two
    # vertically abutted rings too close (mcon.2, met1.2)
    set tie_cell [device $type w $w l $l nf 1 guard 1 topc 1 botc 1 viagl 80]
    set dummy_half [half_width $dummy_cell]
    set width [expr {4 * $dummy_half}]
    foreach entry $devices {
        lassign $entry name nf
        set cell($name) [device $type w $w l $l nf $nf guard 1 topc 1 botc 1]
        set half($name) [half_width $cell($name)]
        set width [expr {$width + 2 * $half($name)}]
    }
    foreach pair $nets { set track_y([lindex $pair 0]) [expr {$y + [lindex $pair 1]}] }
    set supply [lindex $nets 0 0]
    set left [expr {-$width}]
    set first [lindex $devices 0 0]

    set x [expr {$left + $dummy_half}]
    place $tie_cell X${first}_dummy_left $x $y
    dummy $x $y $w $l $track_y($supply)
    via1 $left $track_y($supply)
    set x [expr {$x + $dummy_half}]
    foreach entry $devices {
        lassign $entry name nf gate_net side source_net drain_net
        set x [expr {$x + $half($name)}]
        place $cell($name) X$name $x $y
        set bar_y [strap $x $y $w $l $nf $track_y($source_net) $track_y($drain_net) $side 1]
        set gate_track($gate_net) $bar_y
        set x [expr {$x + $half($name)}]
    }
    set x [expr {$x + $dummy_half}]
    place $dummy_cell X${first}_dummy_right $x $y
    dummy $x $y $w $l $track_y($supply)

    foreach net [array names track_y] { track $net $track_y($net) [expr {$left - 0.3}] }
    foreach net [array names gate_track] { track $net $gate_track($net) [expr {$left - 0.3}] }
    return $width
}

proc row_half_height {type w l} {
    half_height [device $type w $w l $l nf 1 guard 1 topc 1 botc 1]
}

# metal3 trunks at trunk_left plus trunk_pitch for each place in the list trunks
proc trunk_x {net} {
    global trunks trunk_pitch trunk_left
    expr {$trunk_left + [lsearch $trunks $net] * $trunk_pitch}
}

# a metal2 track from x_left to its net's trunk, with the via onto it
proc track {net y x_left} {
    global reach
    set x [trunk_x $net]
    rect metal2 $x_left [expr {$y - 0.16}] [expr {$x + 0.3}] [expr {$y + 0.16}]
    via2 $x $y
    lappend reach($net) $y
}

# each trunk over the span of its tracks and labelled at its top, then the ports in the order of ports
proc trunks_and_ports {} {
    global trunks ports reach
    foreach net $trunks {
        set low [tcl::mathfunc::min {*}$reach($net)]
        set high [tcl::mathfunc::max {*}$reach($net)]
        set x [trunk_x $net]
        rect metal3 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {$high + 0.25}]
        set label_at($net) [list $x $high]
    }
    set index 0
    foreach net $trunks {
        lassign $label_at($net) x y
        box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
        label $net center metal3
    }
    foreach net $ports {
        lassign $label_at($net) x y
        box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
        port make [incr index]
    }
}

# drc count, device cells into their own folder, then the .mag and the gds
proc finish {} {
    global top
    load $top
    select top cell
    drc check
    drc catchup
    puts "magic drc: [drc list count total]"
    foreach cell [cellname list allcells] {
        if {[string match sky130_fd_pr__* $cell]} { cellname filepath $cell ${top}_devices }
    }
    writeall force
    gds write $top.gds
}

# start from nothing, because load would read the last run's cell back
proc begin {name} {
    global top
    set top $name
    foreach stale [glob -nocomplain build/layout/$top.mag build/layout/${top}_devices/*.mag] {
        file delete $stale
    }
    file mkdir build/layout/${top}_devices
    cd build/layout
    load $top
    box 0 0 0 0
}
