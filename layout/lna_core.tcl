# lna_core layout on the kit's device generators
# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_core.tcl

# device sizes, w per finger in um; devices in one row share w and l, and fold splits
# the fingers over that many abutted rows
set pair   {w 5 l 0.5 nf 8}
set tail   {w 10 l 1 nf 40 fold 2}
set load_l 10.2
set second {w 5.7 l 0.5 diode_nf 2 driver_nf 6}
set cascode {w 4 l 0.5 nf 3}
set mirror {w 4 l 2 diode_nf 8 output_nf 26 fold 2 row_gap 0.6}
set miller 17.3

# metal3 trunks to the right of the rows, out first so the miller plate meets it on metal3
set trunks {out trim_b trim_a tail inp inn cascode mirror vbp vcas vdd vss}
set ports {inp inn out vbp vcas trim_a trim_b vdd vss}
set gap 2.5
set trunk_pitch 1.2

# start from nothing, because load would read the last run's cell back
foreach stale [glob -nocomplain build/layout/lna_core.mag build/layout/lna_core_devices/*.mag] {
    file delete $stale
}
file mkdir build/layout/lna_core_devices
cd build/layout
load lna_core
box 0 0 0 0

# drawing helpers, coordinates in um on the 5 nm grid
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

proc trunk_x {net} {
    global trunks trunk_pitch
    expr {1.5 + [lsearch $trunks $net] * $trunk_pitch}
}

# a metal2 track from x_left into the channel, dropped onto its net's trunk
proc track {net y x_left} {
    global reach
    set x [trunk_x $net]
    rect metal2 $x_left [expr {$y - 0.16}] [expr {$x + 0.3}] [expr {$y + 0.16}]
    via2 $x $y
    lappend reach($net) $y
}

# one generated cell for each parameter set
proc device {type args} {
    global made
    set key [concat $type $args]
    if {![info exists made($key)]} {
        load lna_core
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
        load lna_core
    }
    return $made($key)
}

# half the generator's fixed bounding box, the pitch at which devices abut
proc half_size {cell} {
    load $cell
    lassign [property FIXED_BBOX] left bottom right top
    load lna_core
    list [expr {($right - $left) / 400.0}] [expr {($top - $bottom) / 400.0}]
}

proc half_width {cell} { lindex [half_size $cell] 0 }

proc half_height {cell} { lindex [half_size $cell] 1 }

proc place {cell name x y} {
    load lna_core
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

set y 0

# tail
dict with tail {
    set half_row [row_half_height pfet_01v8_lvt $w $l]
    set offset [expr {0.3 * $w}]
    for {set part 1} {$part <= $fold} {incr part} {
        set y [expr {$y - $half_row}]
        mos_row pfet_01v8_lvt $y $w $l [list [list MT_$part [expr {$nf / $fold}] vbp 1 vdd tail]] \
            [list [list vdd $offset] [list tail -$offset]]
        set y [expr {$y - $half_row}]
    }
    set y [expr {$y - $gap}]
}

# input pair as a cross-coupled quad in the tail well
dict with pair {
    set half_row [row_half_height pfet_01v8 $w $l]
    set offset [expr {0.3 * $w}]
    set y [expr {$y - $half_row}]
    mos_row pfet_01v8 $y $w $l [list \
        [list M1A $nf inp 1 tail trim_b] \
        [list M2A $nf inn -1 tail trim_a]] \
        [list [list tail $offset] [list trim_a 0] [list trim_b -$offset]]
    set y [expr {$y - 2 * $half_row}]
    mos_row pfet_01v8 $y $w $l [list \
        [list M2B $nf inn 1 tail trim_a] \
        [list M1B $nf inp -1 tail trim_b]] \
        [list [list tail $offset] [list trim_a 0] [list trim_b -$offset]]
    set y [expr {$y - $half_row - $gap}]
}

# loads, bodies in the order RLA1 RLB1 RLB2 RLA2 between dummies
set cell [device res_high_po_2p85 l $load_l nx 4 dummy 1 viagr 100]
set half [half_width $cell]
set y [expr {$y - [half_height $cell]}]
set x [expr {-$half}]
set middle_width [expr {2 * $half}]
place $cell XRL $x $y
set head [expr {$load_l / 2.0}]
set body_pitch 3.33 ;# the generator's pitch for 2.85 um bodies
foreach i {0 1 2 3} { set body($i) [expr {$x + ($i - 1.5) * $body_pitch}] }
via1 $body(0) [expr {$y + $head + 0.4}]
track trim_b [expr {$y + $head + 0.4}] [expr {$body(0) - 0.3}]
via1 $body(1) [expr {$y + $head + 1.0}]
track trim_a [expr {$y + $head + 1.0}] [expr {$body(1) - 0.3}]
via1 $body(2) [expr {$y + $head + 1.6}]
via1 $body(3) [expr {$y + $head + 1.6}]
via1 [expr {$x + $half}] [expr {$y + $head + 1.6}]
track vss [expr {$y + $head + 1.6}] [expr {$body(2) - 0.3}]
set load_a_y [expr {$y - $head - 1.0}]
via1 $body(0) $load_a_y
via1 $body(3) $load_a_y
rect metal2 [expr {$body(0) - 0.3}] [expr {$load_a_y - 0.16}] [expr {$body(3) + 0.3}] [expr {$load_a_y + 0.16}]
rect metal1 $body(1) [expr {$y - $head - 0.5}] $body(2) [expr {$y - $head - 1.5}]
set y [expr {$y - [half_height $cell] - $gap}]
set stub_y [expr {$y + $gap / 2.0}]

# second stage
dict with second {
    set half_row [row_half_height nfet_01v8_lvt $w $l]
    set offset [expr {0.3 * $w}]
    set y [expr {$y - $half_row}]
    set outer [expr {$driver_nf / 2}]
    set width [mos_row nfet_01v8_lvt $y $w $l [list \
        [list MNO_1 $outer trim_b -1 vss out] \
        [list MND $diode_nf trim_a 1 vss cascode] \
        [list MNO_2 $outer trim_b -1 vss out]] \
        [list [list vss $offset] [list cascode 0] [list out -$offset]]]
    set middle_width [expr {max($middle_width, $width)}]
    set y [expr {$y - $half_row - $gap}]
}

# cascode
dict with cascode {
    set cell [device nfet_01v8_lvt w $w l $l nf $nf guard 1 topc 1 botc 1 viagl 100]
    set half [half_width $cell]
    set y [expr {$y - [half_height $cell]}]
    place $cell XMNC [expr {-$half}] $y
    set middle_width [expr {max($middle_width, 2 * $half)}]
    set drain_y [expr {$y + 0.3 * $w}]
    set source_y [expr {$y - 0.3 * $w}]
    set bar_y [strap [expr {-$half}] $y $w $l $nf $source_y $drain_y 1 1]
    via1 [expr {-2 * $half}] $y
    track mirror $drain_y [expr {-2 * $half - 0.3}]
    track cascode $source_y [expr {-2 * $half - 0.3}]
    track vss $y [expr {-2 * $half - 0.3}]
    track vcas $bar_y [expr {-2 * $half - 0.3}]
    set y [expr {$y - [half_height $cell] - $gap}]
}

# miller capacitor left of the loads and the second stage, bottom plate on out by a metal3
# stub through the gap above the second stage, top plate on trim_b through metal4
set cell [device cap_mim_m3_1 w $miller l $miller]
place $cell XCC 0 0
lassign [box values] - - cap_right cap_top
set cap_right [expr {$cap_right / 200.0}]
set cap_top [expr {$cap_top / 200.0}]
delete
set x [expr {-$middle_width - $gap - $cap_right}]
place $cell XCC $x $stub_y
rect metal3 [expr {$x + $cap_right - 0.5}] [expr {$stub_y - 0.5}] [trunk_x out] [expr {$stub_y + 0.5}]
lappend reach(out) $stub_y
set strap_y [expr {$stub_y + $cap_top + 1.2}]
rect metal4 [expr {$x - 1.0}] [expr {$stub_y + $cap_top - 2.0}] [expr {$x + 1.0}] [expr {$strap_y + 0.3}]
rect metal4 [expr {$x - 1.0}] [expr {$strap_y - 0.3}] [expr {[trunk_x trim_b] + 0.3}] [expr {$strap_y + 0.3}]
via3 [trunk_x trim_b] $strap_y
lappend reach(trim_b) $strap_y

# mirror, the diode in the middle of each row; the output fingers of a row do not split
# evenly, so the second row is the first one mirrored and the two rows share one centroid.
# the rows' rings then break at different places, so the rows stand apart in one well
dict with mirror {
    set half_row [row_half_height pfet_01v8_lvt $w $l]
    set offset [expr {0.3 * $w}]
    set row_nf [expr {$output_nf / $fold}]
    set short [expr {$row_nf / 2}]
    set long [expr {$row_nf - $short}]
    for {set part 1} {$part <= $fold} {incr part} {
        set y [expr {$y - $half_row}]
        lassign [expr {$part % 2 ? [list $short $long] : [list $long $short]}] left right
        set row [list \
            [list MPO_${part}L $left mirror 1 vdd out] \
            [list MPD_$part [expr {$diode_nf / $fold}] mirror 1 vdd mirror] \
            [list MPO_${part}R $right mirror 1 vdd out]]
        set row_width [mos_row pfet_01v8_lvt $y $w $l $row \
            [list [list vdd $offset] [list mirror 0] [list out -$offset]]]
        set y [expr {$y - $half_row}]
        if {$part < $fold} {
            rect nwell [expr {-$row_width - 0.3}] [expr {$y - $row_gap - 0.5}] 0.3 [expr {$y + 0.5}]
            set y [expr {$y - $row_gap}]
        }
    }
    set y [expr {$y - $gap}]
}

# trunks and port labels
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

select top cell
drc check
drc catchup
puts "magic drc: [drc list count total]"
foreach cell [cellname list allcells] {
    if {[string match sky130_fd_pr__* $cell]} { cellname filepath $cell lna_core_devices }
}
writeall force
gds write lna_core.gds
quit -noprompt
