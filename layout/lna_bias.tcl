# lna_bias layout: Rb as a column of 20 units in one shared ring, joined head to head
# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_bias.tcl

set unit_l 92
set units 20

# units placed closer than the generator's own pitch for nx (0.83 um), which alone put the
# two resistor cells over their area budget; 0.7 um keeps poly and li spacing with margin
set body_pitch 0.7

source [file join [file dirname [info script]] draw.tcl]
begin lna_bias

# head metal and contact ends, from the generator's drawing
set head_low [expr {$unit_l / 2.0 - 0.055}]
set head_high [expr {$unit_l / 2.0 + 2.05}]
set contact_end [expr {$unit_l / 2.0 + 2.08}]

proc body_x {position} {
    global body_pitch units
    expr {($position - ($units - 1) / 2.0) * $body_pitch}
}

# substrate ring on centre lines x = +-half_x, y = +-half_y, with metal1 on its left side
proc guard_ring {half_x half_y} {
    set edge 0.085
    set corner 0.395
    foreach side {-1 1} {
        set x [expr {$side * $half_x}]
        set y [expr {$side * $half_y}]
        rect psubdiff [expr {$x - $edge}] [expr {-$half_y - $edge}] [expr {$x + $edge}] [expr {$half_y + $edge}]
        rect psubdiff [expr {-$half_x - $edge}] [expr {$y - $edge}] [expr {$half_x + $edge}] [expr {$y + $edge}]
        rect psubdiffcont [expr {$x - $edge}] [expr {-$half_y + $corner}] [expr {$x + $edge}] [expr {$half_y - $corner}]
        rect psubdiffcont [expr {-$half_x + $corner}] [expr {$y - $edge}] [expr {$half_x - $corner}] [expr {$y + $edge}]
        rect locali [expr {$x - $edge}] [expr {-$half_y - $edge}] [expr {$x + $edge}] [expr {$half_y + $edge}]
        rect locali [expr {-$half_x - $edge}] [expr {$y - $edge}] [expr {$half_x + $edge}] [expr {$y + $edge}]
    }
    set x [expr {-$half_x}]
    rect viali [expr {$x - $edge}] [expr {-$half_y + $corner}] [expr {$x + $edge}] [expr {$half_y - $corner}]
    rect metal1 [expr {$x - 0.115}] [expr {-$half_y + $corner - 0.06}] [expr {$x + 0.115}] [expr {$half_y - $corner + 0.06}]
}

# units without rings of their own
set cell [device res_high_po_0p35 l $unit_l nx 1 guard 0]
for {set p 0} {$p < $units} {incr p} {
    place $cell XR$p [body_x $p] 0
}

# ring at the generator's distance from the bodies and heads
set ring_x [expr {[body_x [expr {$units - 1}]] + 0.175 + 0.48 + 0.085}]
set ring_y [expr {$contact_end + 0.48 + 0.085}]
guard_ring $ring_x $ring_y

# serpentine from lna_in at the top of the first unit to vin_ref at the top of the last
for {set p 0} {$p < $units - 1} {incr p} {
    set side [expr {$p % 2 ? 1 : -1}]
    rect metal1 [body_x $p] [expr {$side * $head_low}] [body_x [expr {$p + 1}]] [expr {$side * $head_high}]
}

# port labels on metal1, vss on the ring's left side
proc port_label {net x y index} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net center metal1
    port make $index
}
set label_y [expr {($head_low + $head_high) / 2.0}]
port_label lna_in [body_x 0] $label_y 1
port_label vin_ref [body_x [expr {$units - 1}]] $label_y 2
port_label vss [expr {-$ring_x}] 0 3

finish
quit -noprompt
