# lna_feedback layout: Rf and Rg as 22 interdigitated units of one ring, Rg at the centre
# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_feedback.tcl

set unit_l 4.5
set rf_units 20
set rg_units 2
set body_pitch 3.33 ;# the generator's pitch for 2.85 um bodies

source [file join [file dirname [info script]] draw.tcl]
begin lna_feedback

# one body per unit and a dummy at each end, all in one ring with metal on its top and bottom
set units [expr {$rf_units + $rg_units}]
set bodies [expr {$units + 2}]
set cell [device res_high_po_2p85 l $unit_l nx $bodies guard 1 viagt 100 viagb 100]
place $cell XR 0 0

# head metal, from the generator's drawing
set head_low 2.225
set head_high 4.27
set ring_metal 4.895

proc body_x {position} {
    global body_pitch bodies
    expr {($position + 1 - ($bodies - 1) / 2.0) * $body_pitch}
}

# side 1 is the top head, -1 the bottom one
proc join_heads {first second side} {
    global head_low head_high
    rect metal1 [body_x $first] [expr {$side * $head_low}] [body_x $second] [expr {$side * $head_high}]
}

proc to_ring {position side} {
    global head_high ring_metal
    set x [body_x $position]
    rect metal1 [expr {$x - 0.5}] [expr {$side * $head_high}] [expr {$x + 0.5}] [expr {$side * $ring_metal}]
}

# dummies, both heads on the ring
foreach position [list -1 $units] {
    to_ring $position 1
    to_ring $position -1
}

# Rf left half: out at the top of unit 0, down and up to the top of unit 9
set half_rf [expr {$rf_units / 2}]
for {set p 0} {$p < $half_rf - 1} {incr p} {
    join_heads $p [expr {$p + 1}] [expr {$p % 2 ? 1 : -1}]
}

# Rf right half: from the top of the last unit back towards the centre, ending on inn at the top
set last [expr {$units - 1}]
for {set p $last} {$p > $last - $half_rf + 1} {incr p -1} {
    join_heads [expr {$p - 1}] $p [expr {($last - $p) % 2 ? 1 : -1}]
}

# the two halves meet on metal2 above the Rg units, with the vias at the heads' upper edge
# because a via1 over the generator's head contacts did not connect in extraction
set jump_y [expr {$head_high + 0.13}]
set left_end [body_x [expr {$half_rf - 1}]]
set right_end [body_x $last]
via1 $left_end $jump_y
via1 $right_end $jump_y
rect metal2 [expr {$left_end - 0.3}] [expr {$jump_y - 0.16}] [expr {$right_end + 0.3}] [expr {$jump_y + 0.16}]

# Rg: inn at the top of the inner right unit, through the bottom, vss at the top of the inner left
set rg_left $half_rf
set rg_right [expr {$half_rf + 1}]
join_heads $rg_right [expr {$rg_right + 1}] 1
join_heads $rg_left $rg_right -1
to_ring $rg_left 1

# port labels on metal1
proc port_label {net x y index} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net center metal1
    port make $index
}
port_label out [body_x 0] [expr {$head_low + 0.3}] 1
port_label inn [expr {[body_x $rg_right] + $body_pitch / 2.0}] [expr {$head_low + 0.3}] 2
port_label vss 0 $ring_metal 3

finish
quit -noprompt
