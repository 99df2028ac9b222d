# trsw layout: 5 V series switch on the left, the thin-oxide devices in a column to its right
# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/trsw.tcl

# device sizes, w per finger in um
set switch {w 10 l 0.5 nf 6}
set clamp {w 0.42 l 0.15}
set inverter {pfet_w 0.84 nfet_w 0.42 l 0.15}
set protection {w 1 l 0.5}

# thin-oxide devices stand this far from the switch's ring, clear of its thick-oxide area
set oxide_gap 1.6
# lna_in on the far side from clamp and clamp_b, whose edges would otherwise couple into it
set trunks {clamp_b clamp vdd vss vin_ref lna_in}
set ports {pad lna_in vin_ref gate5 clamp vdd vss}
set trunk_pitch 1.2

source [file join [file dirname [info script]] draw.tcl]
begin trsw

# series switch: pad on the outer and every second strip, lna_in on the three inner ones
dict with switch {
    set cell [device nfet_g5v0d10v5 w $w l $l nf $nf guard 1 topc 1 botc 1 viagb 100]
    lassign [half_size $cell] switch_half_width switch_half_height
    place $cell XMS 0 0
    set pitch [expr {$l + 0.29}]
    set pad_low [expr {1.1 - $w / 2.0}]
    set pad_high [expr {$w / 2.0 - 0.15}]
    set source_y [expr {0.45 - $w / 2.0}]
    set bus_low [expr {$switch_half_height + 0.35}]
    set bus_high [expr {$bus_low + 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {($i - $nf / 2.0) * $pitch}]
        if {$i % 2} {
            via1 $x $source_y
        } else {
            # a via column along the whole strip and a metal2 finger up to the pad bus, no wider than the
            # column, because a wide one couples the pulse into lna_in's strips beside it
            rect metal1 [expr {$x - 0.13}] [expr {$pad_low - 0.03}] [expr {$x + 0.13}] [expr {$pad_high + 0.03}]
            rect via1 [expr {$x - 0.13}] $pad_low [expr {$x + 0.13}] $pad_high
            rect metal2 [expr {$x - 0.16}] [expr {$pad_low - 0.03}] [expr {$x + 0.16}] $bus_high
        }
    }
    rect metal2 [expr {-$switch_half_width}] $bus_low $switch_half_width $bus_high
    set pad_at [list 0 [expr {($bus_low + $bus_high) / 2.0}]]

    # gate5 on the top gate pads
    set gate_y [expr {$w / 2.0 + 0.275}]
    set first [expr {(0.5 - $nf / 2.0) * $pitch}]
    rect metal1 [expr {$first - 0.23}] [expr {$gate_y - 0.115}] [expr {-$first + 0.23}] [expr {$gate_y + 0.115}]
    set gate5_at [list 0 $gate_y]

    # ring to vss below
    set tie_y [expr {-$switch_half_height - 0.6}]
    rect metal1 -0.13 [expr {-$switch_half_height}] 0.13 $tie_y
    via1 0 $tie_y
}

# thin-oxide column: one row of abutted devices each, left strip, right strip and gate
# leave the row on their own levels towards the trunks
set column_left [expr {$switch_half_width + $oxide_gap}]
set row_bottom [expr {$source_y + 0.6}]
set trunk_left [expr {$column_left + 5.0}]

# diffusion centre and gate pad distance of the generator's cells without a bottom gate contact
array set diffusion_offset {nfet_01v8 -0.155 pfet_01v8 -0.18}
array set pad_gap {nfet_01v8 0.275 pfet_01v8 0.32}

# devices: {name type w l gate_net left_net right_net}, the ring on ring_net;
# neighbours share the net between them
proc row {devices ring_net} {
    global column_left row_bottom diffusion_offset pad_gap
    lassign [lindex $devices 0] - type w l
    set cell [device $type w $w l $l nf 1 guard 1 topc 1 botc 0 viagb 80]
    lassign [half_size $cell] half_width half_height
    set cy [expr {$row_bottom + 1.2 + $half_height}]
    set diffusion_y [expr {$cy + $diffusion_offset($type)}]
    set pad_y [expr {$diffusion_y + $w / 2.0 + $pad_gap($type)}]
    set strip [expr {($l + 0.29) / 2.0}]
    set left_edge $column_left
    set count [llength $devices]

    set x [expr {$left_edge + $half_width}]
    set index 0
    foreach entry $devices {
        lassign $entry name - - - gate_net left_net right_net
        place $cell X$name $x $cy

        # gate up over the ring, the later device one level higher
        set level [expr {$cy + $half_height + 0.5 + 0.6 * $index}]
        rect metal1 [expr {$x - 0.115}] $pad_y [expr {$x + 0.115}] $level
        via1 $x $level
        track $gate_net $level [expr {$x - 0.3}]

        if {$index == 0} {
            # left strip out to the left and down below the ring
            set out_x [expr {$left_edge - 0.45}]
            set low [expr {$cy - $half_height - 0.5}]
            rect metal1 $out_x [expr {$diffusion_y - 0.115}] [expr {$x - $strip}] [expr {$diffusion_y + 0.115}]
            rect metal1 [expr {$out_x - 0.13}] [expr {$low - 0.16}] [expr {$out_x + 0.13}] [expr {$diffusion_y + 0.115}]
            via1 $out_x $low
            track $left_net $low [expr {$out_x - 0.3}]
        } else {
            # shared net across the common ring side
            rect metal1 [expr {$x - 2 * $half_width + $strip}] [expr {$diffusion_y - 0.115}] [expr {$x - $strip}] [expr {$diffusion_y + 0.115}]
        }
        if {$left_net eq $right_net} {
            # both strips on one net (the dummy): joined under the diffusion, above the ring's metal
            set bar_top [expr {$diffusion_y - $w / 2.0}]
            rect metal1 [expr {$x - $strip - 0.115}] [expr {$bar_top - 0.2}] [expr {$x + $strip + 0.115}] $bar_top
        }
        if {$index == $count - 1} {
            set out_x [expr {$x + $half_width + 0.45}]
            rect metal1 [expr {$x + $strip}] [expr {$diffusion_y - 0.115}] $out_x [expr {$diffusion_y + 0.115}]
            via1 $out_x $diffusion_y
            track $right_net $diffusion_y [expr {$out_x - 0.3}]
        }
        set x [expr {$x + 2 * $half_width}]
        incr index
    }

    # ring to its supply, below the left strip's level
    set ring_x [expr {$left_edge + $half_width}]
    set tie_y [expr {$cy - $half_height - 1.1}]
    rect metal1 [expr {$ring_x - 0.13}] [expr {$cy - $half_height}] [expr {$ring_x + 0.13}] $tie_y
    via1 $ring_x $tie_y
    track $ring_net $tie_y [expr {$ring_x - 0.3}]

    set row_bottom [expr {$cy + $half_height + 0.5 + 0.6 * $count}]
}

dict with protection {
    row [list [list MPN nfet_01v8 $w $l vss vss lna_in]] vss
    row [list [list MPP pfet_01v8 $w $l vdd vdd lna_in]] vdd
}
dict with inverter {
    row [list [list MIN nfet_01v8 $nfet_w $l clamp vss clamp_b]] vss
    row [list [list MIP pfet_01v8 $pfet_w $l clamp vdd clamp_b]] vdd
}

# clamp and its dummy as a pair in abutted rings
dict with clamp {
    row [list [list MC nfet_01v8 $w $l clamp vin_ref lna_in] [list MD nfet_01v8 $w $l clamp_b lna_in lna_in]] vss
}

# switch's lna_in and ring onto the trunks
track lna_in $source_y [expr {-$switch_half_width + 0.5}]
track vss $tie_y -0.3

# trunks and port labels
foreach net $trunks {
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    set x [trunk_x $net]
    rect metal3 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {$high + 0.25}]
    set label_at($net) [list $x $high metal3]
}
set label_at(pad) [concat $pad_at metal2]
set label_at(gate5) [concat $gate5_at metal1]
set index 0
foreach net $ports {
    lassign $label_at($net) x y layer
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net center $layer
    port make [incr index]
}

finish
quit -noprompt
