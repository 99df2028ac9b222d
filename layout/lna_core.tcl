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
set trunk_left 1.5
set trunk_pitch 1.2

source [file join [file dirname [info script]] draw.tcl]
begin lna_core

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

# loads, bodies in the order RLA1 RLB1 RLB2 RLA2 between two dummy bodies on vss; the
# generator has no dummy of its own, so the row is drawn six bodies wide
set cell [device res_high_po_2p85 l $load_l nx 6 viagr 100]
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
foreach dummy [list [expr {$body(0) - $body_pitch}] [expr {$body(3) + $body_pitch}]] {
    rect metal1 [expr {$dummy - 0.13}] [expr {$y - $head - 0.3}] [expr {$dummy + 0.13}] [expr {$y + $head + 1.6}]
    via1 $dummy [expr {$y + $head + 1.6}]
}
track vss [expr {$y + $head + 1.6}] [expr {$body(0) - $body_pitch - 0.3}]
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
trunks_and_ports

finish
quit -noprompt
