# gatedrv layout on the kit's device generators
# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gatedrv.tcl

# every device stands in its own ring in a tier of abutted rings of one kind and body. Each
# terminal leaves its device upwards on a metal2 stub into the channel above the tier, where
# metal3 tracks join a net's stubs. Nets in more than one channel meet on metal4 spines,
# one column each, and the mim capacitors to the right reach the spines on metal3
set transistors {
    {MP0 pfet_01v8 0.84 0.15 rx_en vdd rx_b vdd}
    {MN0 nfet_01v8 1.26 0.15 rx_en nand_mid rx_b vss}
    {MP1 pfet_01v8 0.84 0.15 rx_b vdd rx vdd}
    {MN1 nfet_01v8 0.42 0.15 rx_b vss rx vss}
    {MR1 nfet_01v8 0.42 0.15 rx_b vss dl1 vss}
    {MP2 pfet_01v8 0.84 0.15 dl1 vdd d1_b vdd}
    {MN2 nfet_01v8 0.42 0.15 dl1 vss d1_b vss}
    {MP3 pfet_01v8 0.84 0.15 d1_b vdd d1 vdd}
    {MN3 nfet_01v8 0.42 0.15 d1_b vss d1 vss}
    {MR2 nfet_01v8 0.42 0.15 rx_b vss dl2 vss}
    {MP4 pfet_01v8 0.84 0.15 dl2 vdd d2_b vdd}
    {MN4 nfet_01v8 0.42 0.15 dl2 vss d2_b vss}
    {MP5 pfet_01v8 0.84 0.15 d2_b vdd d2 vdd}
    {MN5 nfet_01v8 0.42 0.15 d2_b vss d2 vss}
    {MPA6 pfet_01v8 0.84 0.15 rx vdd clamp_drive vdd}
    {MPB6 pfet_01v8 0.84 0.15 d2 vdd clamp_drive vdd}
    {MNA6 nfet_01v8 0.84 0.15 rx st6 clamp_drive vss}
    {MNB6 nfet_01v8 0.84 0.15 d2 vss st6 vss}
    {MP7 pfet_01v8 0.42 0.15 clamp vdd clamp_b1 vdd}
    {MN7 nfet_01v8 0.42 0.15 clamp vss clamp_b1 vss}
    {MP7b pfet_01v8 0.42 0.15 clamp_b1 vdd clamp_d vdd}
    {MN7b nfet_01v8 0.42 0.15 clamp_b1 vss clamp_d vss}
    {MP7c pfet_01v8 0.42 0.15 clamp_d vdd clamp_b vdd}
    {MN7c nfet_01v8 0.42 0.15 clamp_d vss clamp_b vss}
    {MPA8 pfet_01v8 0.84 0.15 rx vdd st8 vdd}
    {MPB8 pfet_01v8 0.84 0.15 clamp_b st8 pull_down vdd}
    {MNA8 nfet_01v8 0.42 0.15 rx vss pull_down vss}
    {MNB8 nfet_01v8 0.42 0.15 clamp_b vss pull_down vss}
    {MLN1 nfet_g5v0d10v5 1 0.5 rx shift_low pull_gate vss}
    {MLN2 nfet_g5v0d10v5 1 0.5 rx_b vss shift_b vss}
    {MLP1 pfet_g5v0d10v5 0.5 1 shift_b vdd5 pull_gate vdd5}
    {MLP2 pfet_g5v0d10v5 0.5 1 pull_gate vdd5 shift_b vdd5}
    {MB pfet_g5v0d10v5 1.0 12 bias_gate vdd5 bias_mid vdd5}
    {MS1 nfet_g5v0d10v5 6 1 vlim stack vlim vss}
    {MS2 nfet_g5v0d10v5 6 1 stack vss stack vss}
    {MPU pfet_g5v0d10v5 20 0.5 pull_gate vlim gate5 vlim}
    {MPD nfet_g5v0d10v5 1 1 pull_slow vss gate5 vss}
    {MN0S nfet_01v8 1.26 0.15 awake nand_low nand_mid vss}
    {MN0C nfet_01v8 1.26 0.15 pad_clear vss nand_low vss}
    {MP0S pfet_01v8 0.84 0.15 awake vdd rx_b vdd}
    {MP0C pfet_01v8 0.84 0.15 pad_clear vdd rx_b vdd}
    {MPI pfet_01v8 0.84 0.15 stby vdd awake vdd}
    {MNI nfet_01v8 0.42 0.15 stby vss awake vss}
    {MLN1S nfet_g5v0d10v5 2 0.5 pad_low vss shift_low vss}
    {MSP1 pfet_g5v0d10v5 0.5 1 sleep5 vdd5 sleep5_b vdd5}
    {MSP2 pfet_g5v0d10v5 0.5 1 sleep5_b vdd5 sleep5 vdd5}
    {MSN1 nfet_g5v0d10v5 2 0.5 stby vss sleep5_b vss}
    {MSN2 nfet_g5v0d10v5 2 0.5 awake vss sleep5 vss}
    {MT1 pfet_g5v0d10v5 0.42 20 vlim vdd5 trickle1 vdd5}
    {MT2 pfet_g5v0d10v5 0.42 20 vlim trickle1 trickle2 vdd5}
    {MT3 pfet_g5v0d10v5 0.42 20 vlim trickle2 vlim vdd5}
    {MSE nfet_g5v0d10v5 1 0.5 vdd5 pad_sense pad vss}
    {MDP1 pfet_g5v0d10v5 0.42 2 pad_sense vdd5 pad_low vdd5}
    {MDN1 nfet_g5v0d10v5 6 0.5 pad_sense vss pad_low vss}
    {MDP2 pfet_g5v0d10v5 6 0.5 pad_low vdd5 pad_high vdd5}
    {MDN2 nfet_g5v0d10v5 2 0.5 pad_low vss pad_high vss}
    {MDG nfet_g5v0d10v5 16 0.5 pad_high vss gate5 vss}
    {MDP4 pfet_g5v0d10v5 0.42 1 pad_high vdd5 pad_low_late vdd5}
    {MDN4 nfet_g5v0d10v5 2 0.5 pad_high vss pad_low_late vss}
    {MDU pfet_g5v0d10v5 4 0.5 pad_low_late vdd5 pull_gate vdd5}
    {MDS nfet_g5v0d10v5 0.42 1 pad_high vss shift_b vss}
    {MDP3 pfet_g5v0d10v5 0.42 2 pad_low vdd5 pad_high_slow vdd5}
    {MDN3 nfet_g5v0d10v5 0.42 2 pad_low vss pad_high_slow vss}
    {MLP pfet_g5v0d10v5 0.42 0.5 pad_high_slow vdd pad_clear_p vdd}
    {MLPS pfet_01v8 0.84 0.15 no_vdd5 pad_clear_p pad_clear vdd}
    {MLN nfet_g5v0d10v5 0.42 0.5 pad_high_slow vss pad_clear vss}
    {MLNS nfet_01v8 0.42 0.15 no_vdd5 vss pad_clear vss}
    {MVP pfet_g5v0d10v5 0.42 4 vdd vlim no_vdd vlim}
    {MVN nfet_g5v0d10v5 0.42 1 vdd vss no_vdd vss}
    {MPV nfet_g5v0d10v5 16 0.5 no_vdd vss gate5 vss}
    {MVS nfet_g5v0d10v5 0.42 1 no_vdd vss sleep5 vss}
    {MVL nfet_g5v0d10v5 0.42 1 no_vdd vss shift_b vss}
    {MWP pfet_g5v0d10v5 0.42 1 vdd5 vdd no_vdd5 vdd}
    {MWN nfet_g5v0d10v5 0.42 1 vdd5 vss no_vdd5 vss}
    {MCN1 nfet_01v8 4 2 clamp vss vss vss}
    {MCP1 pfet_01v8 4 2 clamp vdd vdd vdd}
    {MCN2 nfet_01v8 2 2 clamp_b1 vss vss vss}
    {MCP2 pfet_01v8 2 2 clamp_b1 vdd vdd vdd}
    {MCN3 nfet_01v8 2 2 clamp_d vss vss vss}
    {MCP3 pfet_01v8 2 2 clamp_d vdd vdd vdd}
    {MCN4 nfet_01v8 4 2 clamp_b vss vss vss}
    {MCP4 pfet_01v8 4 2 clamp_b vdd vdd vdd}
    {MCN5 nfet_01v8 6 4 pull_slow vss vss vss}
    {MPDR nfet_01v8 0.42 0.15 rx vss pull_slow vss}
    {MCN6 nfet_01v8 4 4 rx_late vss vss vss}
    {MLN1B nfet_g5v0d10v5 0.5 0.5 rx_late shift_low pull_gate vss}
    {MCN7 nfet_01v8 4 4 rx_b_late vss vss vss}
    {MLN3 nfet_g5v0d10v5 2 0.5 rx_b_late vss shift_b vss}
    {MCN8 nfet_01v8 2 4 stby_late vss vss vss}
    {MSN1B nfet_g5v0d10v5 2 0.5 stby_late vss sleep5_b vss}
    {MCN9 nfet_01v8 2 4 awake_late vss vss vss}
    {MSN2B nfet_g5v0d10v5 2 0.5 awake_late vss sleep5 vss}
    {MPLC pfet_g5v0d10v5 6 4 pad_low vdd5 vdd5 vdd5}
    {MCN10 nfet_01v8 4 4 pad_clear_p vss vss vss}
    {MCN11 nfet_01v8 2 2 pad_clear vss vss vss}
    {MCP11 pfet_01v8 2 2 pad_clear vdd vdd vdd}
    {MCN12 nfet_01v8 4 2 rx vss vss vss}
    {MCP12 pfet_01v8 4 2 rx vdd vdd vdd}
    {MCN13 nfet_01v8 4 2 rx_b vss vss vss}
    {MCP13 pfet_01v8 4 2 rx_b vdd vdd vdd}
    {MCN14 nfet_01v8 2 2 awake vss vss vss}
    {MCP14 pfet_01v8 2 2 awake vdd vdd vdd}
    {MCN15 nfet_01v8 4 2 st6 vss vss vss}
    {MCN16 nfet_01v8 2 2 nand_mid vss vss vss}
    {MCN17 nfet_01v8 2 2 nand_low vss vss vss}
    {MPLG pfet_g5v0d10v5 18 5 pull_gate vdd5 vdd5 vdd5}
    {MCP5 pfet_01v8 6 4 pull_slow vdd vdd vdd}
    {MCN18 nfet_01v8 1 1 clamp_drive vss vss vss}
    {MCP18 pfet_01v8 1 1 clamp_drive vdd vdd vdd}
    {MPSB pfet_g5v0d10v5 4 4 shift_b vdd5 vdd5 vdd5}
    {MST6 nfet_01v8 0.42 0.15 rx_b vss st6 vss}
    {MBS pfet_g5v0d10v5 1 0.5 sleep5 bias_mid vlim vdd5}
    {MCH1 nfet_g5v0d10v5 3 2 pad_low_late vss vss vss}
    {MCD1 nfet_01v8 10 10 dl1 vss vss vss}
    {MCD2 nfet_01v8 10 10 dl2 vss vss vss}
}

set resistors {
    {RD1 98 dl1 rx}
    {RD2 65 dl2 d1}
    {RB 73 vss bias_gate}
    {RCL 3 clamp clamp_drive}
    {RPD 3 pull_slow pull_down}
    {RRL 5 rx_late rx}
    {RRBL 5 rx_b_late rx_b}
    {RSL 15 stby_late stby}
    {RAL 15 awake_late awake}
}

set capacitors {
    {CL 32 vlim vss}
    {CB 22 vdd5 bias_gate}
    {CLS 5 pad_high_slow vss}
}

set ports {rx_en stby pad gate5 clamp vdd vdd5 vss}
set tier_width 40.0
set channel_gap 0.9
# 5 V nwells of two tiers stand 2 um apart at least
set well_clearance 3.6
set track_pitch 0.8
set spine_pitch 0.9
set stub_pitch 0.5
set resistor_segment 14.0
set resistor_split {RB {{4 13} {3 7}}}
set finger_width 4.0
set resistor_gap 0.7

source [file join [file dirname [info script]] draw.tcl]
begin gatedrv

# geometry of a generated cell, read back from its own file: strip x, diffusion and
# gate pad y, ring y, in um about the cell's centre
proc shapes {cell} {
    global top
    cellname filepath $cell ${top}_devices
    writeall force $cell
    set found {}
    set layer {}
    set file [open ${top}_devices/$cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend found $layer [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    close $file
    return $found
}

proc centre {box} {
    lassign $box x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

proc pick {found layers} {
    set boxes {}
    foreach layer $layers {
        if {[dict exists $found $layer]} { lappend boxes {*}[dict get $found $layer] }
    }
    return $boxes
}

# mos cell and its terminal points, wide devices folded into fingers of finger_width at most
proc mos_cell {type w l {capacitor 0}} {
    global geometry finger_width
    set nf [expr {max(1, int(ceil($w / $finger_width - 1e-6)))}]

    # a mos capacitor takes fingers of whole micrometres, 6 um at most
    if {$capacitor} {
        for {set nf 1} {$w / $nf > 6.0 || abs($w / $nf - round($w / $nf)) > 1e-6} {incr nf} {}
    }
    set w [expr {round(double($w) / $nf * 200) / 200.0}]
    set contacts [expr {$l >= 0.5 ? {topc 1 botc 1} : {topc 1 botc 0}}]
    set cell [device $type w $w l $l nf $nf guard 1 {*}$contacts viagb 80]
    if {![info exists geometry($cell)]} {
        set found [shapes $cell]
        set strips [lsort -real -index 0 [lmap box [pick $found {ndiffc pdiffc mvndiffc mvpdiffc}] { centre $box }]]
        set pads [lsort -real -index 0 [lmap box [pick $found {polycont}] { centre $box }]]
        set high [tcl::mathfunc::max {*}[lmap pad $pads { lindex $pad 1 }]]
        set pads [lmap pad $pads { if {[lindex $pad 1] < $high - 0.01} continue; lindex $pad 0 }]
        set rings [lsort -real -index 1 [lmap box [pick $found {psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont}] { centre $box }]]
        lassign [half_size $cell] half_w half_h
        set geometry($cell) [dict create half_w $half_w half_h $half_h \
            strips [lmap strip $strips { lindex $strip 0 }] diffusion [lindex $strips 0 1] \
            pads $pads gate_y $high ring_y [lindex $rings 0 1]]
    }
    return $cell
}

# resistor of nx bodies in one ring, bodies joined in turn on metal1
proc resistor_cell {l nx} {
    global geometry
    set cell [device res_xhigh_po_0p35 l $l nx $nx guard 1 viagb 80]
    if {![info exists geometry($cell)]} {
        set found [shapes $cell]
        set heads [lmap box [pick $found {xpolycontact}] { centre $box }]
        set rings [lsort -real -index 1 [lmap box [pick $found {psubdiffcont}] { centre $box }]]
        set xs [lsort -real -unique [lmap head $heads { lindex $head 0 }]]
        set ys [lsort -real -unique [lmap head $heads { lindex $head 1 }]]
        lassign [half_size $cell] half_w half_h
        set geometry($cell) [dict create half_w $half_w half_h $half_h bodies $xs \
            head_low [lindex $ys 0] head_high [lindex $ys end] ring_y [lindex $rings 0 1]]
    }
    return $cell
}

# a stub starts at a via1 and runs up to its net's track in the channel above the tier
proc stub {net x y} {
    global stubs
    lappend stubs [list $net $x $y]
}

# tiers: devices of one kind and body, packed to tier_width, tallest first
set kinds {}
foreach entry $transistors {
    lassign $entry name type w l gate source drain body
    dict lappend kinds "$type $body" $entry
}
set order {
    {nfet_01v8 vss} {pfet_01v8 vdd} {nfet_g5v0d10v5 vss} {pfet_g5v0d10v5 vdd5}
    {pfet_g5v0d10v5 vlim} {pfet_g5v0d10v5 vdd}
}
set tiers {}
set items {}

# resistors in two bodies at least, so that both ends stand on bodies of their own, each
# body a whole number of micrometres; a length with no such split is two cells in series
foreach entry $resistors {
    lassign $entry name l a b
    set pieces {}
    for {set nx 2} {$nx <= 8} {incr nx} {
        set part [expr {double($l) / $nx}]
        if {$part <= $resistor_segment && abs($part - round($part)) < 1e-6} {
            set pieces [list [list $nx [expr {round($part)}]]]
            break
        }
    }
    if {![llength $pieces]} { set pieces [dict get $resistor_split $name] }
    set from $a
    set index 0
    foreach piece $pieces {
        lassign $piece nx part
        incr index
        set to [expr {$index == [llength $pieces] ? $b : "${name}_$index"}]
        set cell [resistor_cell $part $nx]
        lappend items [list resistor $cell [list ${name}_$index [expr {$nx * $part}] $from $to] $nx]
        set from $to
    }
}
lappend tiers [list resistor vss $items]
foreach kind $order {
    set items {}
    foreach entry [dict get $kinds $kind] {
        lassign $entry name type w l
        lassign $entry name type w l gate source drain
        lappend items [list mos [mos_cell $type $w $l [expr {$source eq $drain}]] $entry]
    }
    set items [lsort -decreasing -command {apply {{a b} {
        global geometry
        expr {[dict get $geometry([lindex $a 1]) half_h] < [dict get $geometry([lindex $b 1]) half_h] ? -1 : 1}
    }}} $items]
    set row {}
    set width 0
    foreach item $items {
        set full [expr {2 * [dict get $geometry([lindex $item 1]) half_w]}]
        if {$width + $full > $tier_width && [llength $row]} {
            lappend tiers [list [lindex $kind 0] [lindex $kind 1] $row]
            set row {}
            set width 0
        }
        lappend row $item
        set width [expr {$width + $full}]
    }
    if {[llength $row]} { lappend tiers [list [lindex $kind 0] [lindex $kind 1] $row] }
}

# the ring's metal1 carried out to the body's stub beside the last strip
proc body_tap {net centre strip y} {
    global drawing stub_pitch
    set x [expr {$strip + $stub_pitch}]
    lappend drawing [list rect metal1 $centre [expr {$y - 0.16}] $x [expr {$y + 0.16}]]
    stub $net $x $y
}

# wells of one potential apart by more than their spacing
proc gap {kind} {
    switch $kind {
        pfet_01v8 { return 1.9 }
        pfet_g5v0d10v5 { return 3.2 }
        default { return 0.8 }
    }
}

# first pass: the tiers' contents in x, with heights measured from each tier's bottom
set plans {}
set right_edge 0
foreach tier $tiers {
    lassign $tier kind body items
    set stubs {}
    set drawing {}
    set height 0
    foreach item $items {
        set height [expr {max($height, 2 * [dict get $geometry([lindex $item 1]) half_h])}]
    }
    set x 0
    set previous {}
    foreach item $items {
        lassign $item form cell entry nx
        set g $geometry($cell)
        set half_w [dict get $g half_w]
        set half_h [dict get $g half_h]

        # rings of unequal height do not abut cleanly, nor do the 5 V devices' implants: such
        # a neighbour stands clear, and every abutted group takes its body on its own
        if {$previous ne "" && ($form ne "mos" || $half_h != $previous || [string match *g5v0d10v5 $kind])} {
            if {$form eq "mos"} { body_tap $body $last_centre $last_right $ring_y }
            set x [expr {$x + ($form ne "mos" ? $resistor_gap : [gap $kind])}]
        }
        set previous $half_h
        set cx [expr {$x + $half_w}]
        set cy $half_h
        lappend drawing [list place $cell X[lindex $entry 0] $cx $cy]
        set cell_top [expr {$cy + $half_h}]
        if {$form eq "mos"} {
            lassign $entry name type w l gate source drain
            set strips [lmap strip [dict get $g strips] { expr {$cx + $strip} }]
            set diffusion [expr {$cy + [dict get $g diffusion]}]
            set index 0
            foreach strip $strips {
                stub [expr {$index % 2 ? $drain : $source}] $strip $diffusion
                incr index
            }
            set left [lindex $strips 0]
            set right [lindex $strips end]

            # gate pads joined, up over the ring, then left to a column beside the first strip
            set pads [lmap pad [dict get $g pads] { expr {$cx + $pad} }]
            set gate_x [lindex $pads 0]
            set gate_y [expr {$cy + [dict get $g gate_y]}]
            set jog_y [expr {$cell_top + 0.35}]
            set column [expr {$left - $stub_pitch}]
            if {[llength $pads] > 1} {
                lappend drawing [list rect metal1 [expr {$gate_x - 0.115}] [expr {$gate_y - 0.115}] [expr {[lindex $pads end] + 0.115}] [expr {$gate_y + 0.115}]]
            }
            lappend drawing [list rect metal1 [expr {$gate_x - 0.115}] $gate_y [expr {$gate_x + 0.115}] [expr {$jog_y + 0.115}]]
            lappend drawing [list rect metal1 [expr {$column - 0.13}] [expr {$jog_y - 0.115}] [expr {$gate_x + 0.115}] [expr {$jog_y + 0.115}]]
            stub $gate $column $jog_y
            set last_right $right
            set last_centre $cx
        } else {
            lassign $entry name l a b
            set xs [dict get $g bodies]
            set low [expr {$cy + [dict get $g head_low]}]
            set high [expr {$cy + [dict get $g head_high]}]
            for {set i 0} {$i < $nx - 1} {incr i} {
                set y [expr {$i % 2 ? $low : $high}]
                lappend drawing [list rect metal1 [expr {$cx + [lindex $xs $i] - 0.2}] [expr {$y - 0.2}] \
                    [expr {$cx + [lindex $xs [expr {$i + 1}]] + 0.2}] [expr {$y + 0.2}]]
            }
            stub $a [expr {$cx + [lindex $xs 0]}] $low
            stub $b [expr {$cx + [lindex $xs end]}] [expr {($nx - 1) % 2 ? $low : $high}]
            set last_right [expr {$cx + [lindex $xs end]}]
        }
        set x [expr {$x + 2 * $half_w}]
        set ring_y [expr {$cy + [dict get $g ring_y]}]
    }

    # body from the last ring's bottom side. The resistors' rings tie to the substrate alone
    if {$kind ne "resistor"} { body_tap $body $last_centre $last_right $ring_y }
    set right_edge [expr {max($right_edge, $x)}]
    lappend plans [list $height $drawing $stubs $x]
}

# spines for the nets that meet in more than one channel or at a capacitor
set index 0
foreach plan $plans {
    foreach net [lsort -unique [lmap s [lindex $plan 2] { lindex $s 0 }]] { dict lappend channels_of $net $index }
    incr index
}
foreach entry $capacitors {
    lassign $entry name w plate bottom_plate
    dict lappend channels_of $plate cap
    dict lappend channels_of $bottom_plate cap
}
# a spine stands near the mean of its net's stubs, in the first column clear of the spines
# already placed over the same channels. The capacitors' nets run the whole height beside
# the capacitor column
set tier_count [llength $plans]
set index 0
foreach plan $plans {
    foreach s [lindex $plan 2] { dict lappend stub_x_of [lindex $s 0] [lindex $s 1] }
}
set placed {}
set cap_nets {}
foreach entry $capacitors { lappend cap_nets [lindex $entry 2] [lindex $entry 3] }
set cap_nets [lsort -unique $cap_nets]
set cap_spine_left [expr {$right_edge + 0.8}]
set count 0
foreach net $cap_nets {
    set spine_x($net) [expr {$cap_spine_left + $count * $spine_pitch}]
    lappend placed [list $spine_x($net) 0 $tier_count]
    incr count
}
set spine_right [expr {$cap_spine_left + $count * $spine_pitch}]
foreach net [lsort [dict keys $channels_of]] {
    set seen [dict get $channels_of $net]
    if {[llength $seen] < 2 || $net in $cap_nets} continue
    set from [tcl::mathfunc::min {*}$seen]
    set to [tcl::mathfunc::max {*}$seen]
    set xs [dict get $stub_x_of $net]
    set mean [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    for {set step 0} {1} {incr step} {
        set x [expr {$mean + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.3}]
        set x [expr {round($x * 20) / 20.0}]
        if {$x < 0.5} continue
        set free 1
        foreach other $placed {
            lassign $other other_x other_from other_to
            if {abs($other_x - $x) < $spine_pitch && $from <= $other_to && $other_from <= $to} { set free 0; break }
        }
        if {$free} break
    }
    set spine_x($net) $x
    lappend placed [list $x $from $to]
}

proc via2_stub {x y} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.3}] [expr {$x + 0.16}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc reach {net y} {
    global reach
    lappend reach($net) $y
}

# second pass: draw each tier at its height, then its channel
set bottom 0
set bodies {}
foreach plan $plans {
    lassign $plan height drawing stubs
    foreach step $drawing {
        switch [lindex $step 0] {
            place {
                lassign $step - cell name x y
                place $cell $name $x [expr {$y + $bottom}]
            }
            rect {
                lassign $step - layer x1 y1 x2 y2
                rect $layer $x1 [expr {$y1 + $bottom}] $x2 [expr {$y2 + $bottom}]
            }
        }
    }
    lappend bodies [list [expr {$bottom + 0.8}] [expr {$bottom + $height - 0.8}]]

    # left-edge packing of the nets' intervals onto tracks
    set intervals {}
    foreach net [lsort -unique [lmap s $stubs { lindex $s 0 }]] {
        set xs [lmap s $stubs { if {[lindex $s 0] ne $net} continue; lindex $s 1 }]
        if {[info exists spine_x($net)]} { lappend xs $spine_x($net) }
        lappend intervals [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set rows {}
    set track_of {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net low high
        set row 0
        while {$row < [llength $rows] && [lindex $rows $row] > $low - 0.8} { incr row }
        if {$row == [llength $rows]} { lappend rows $high } else { lset rows $row $high }
        dict set track_of $net [list $row $low $high]
    }
    set first_track [expr {$bottom + $height + $channel_gap}]
    dict for {net track} $track_of {
        lassign $track row low high
        set y [expr {$first_track + $row * $track_pitch}]
        rect metal3 [expr {$low - 0.25}] [expr {$y - 0.25}] [expr {$high + 0.25}] [expr {$y + 0.25}]
        if {[info exists spine_x($net)]} {
            via3 $spine_x($net) $y
            reach $net $y
        }
        if {![info exists label_at($net)]} { set label_at($net) [list [expr {($low + $high) / 2.0}] $y metal3] }
        set track_y($net) $y
    }
    foreach s $stubs {
        lassign $s net x y
        set y [expr {$y + $bottom}]
        set end $track_y($net)
        via1 $x $y
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] $end
        via2_stub $x $end
    }
    unset track_y
    set bottom [expr {max($first_track + ([llength $rows] - 1) * $track_pitch + 0.8, $first_track - $channel_gap + $well_clearance)}]
}
set block_top $bottom

# mim capacitors in a column right of the tiers and the spines. The top plate leaves on
# metal4 to a via3 beyond the bottom plate, the bottom plate on its own metal3; both run
# left on metal3 jumpers at heights inside the tiers, where no track is
set column_x [expr {$spine_right + 1.0}]
set jumpers {}
proc jumper {net x_from y_low y_high} {
    global jumpers bodies spine_x
    foreach band $bodies {
        lassign $band low high
        for {set y [expr {max($low, $y_low)}]} {$y <= min($high, $y_high)} {set y [expr {$y + 0.1}]} {
            set free 1
            foreach used $jumpers { if {abs($used - $y) < 0.85} { set free 0; break } }
            if {$free} {
                lappend jumpers $y
                rect metal3 [expr {$spine_x($net) - 0.25}] [expr {$y - 0.15}] $x_from [expr {$y + 0.15}]
                via3 $spine_x($net) $y
                reach $net $y
                return $y
            }
        }
    }
    error "no jumper height for $net between $y_low and $y_high"
}
set y 0
foreach entry $capacitors {
    lassign $entry name w plate bottom_plate
    set cell [device cap_mim_m3_1 w $w l $w]
    set found [shapes $cell]
    lassign [half_size $cell] half_w half_h
    set cx [expr {$column_x + 1.5 + $half_w}]
    set cy [expr {$y + $half_h}]
    place $cell X$name $cx $cy
    set m3 [lindex [lsort -real -index 0 [lmap box [pick $found metal3] { lindex $box 0 }]] 0]
    set m4 [lindex [lsort -real -index 0 [lmap box [pick $found metal4] { lindex $box 0 }]] 0]
    set plate_left [expr {$cx + [lindex $m4 0]}]
    set bottom_left [expr {$cx + [lindex $m3 0]}]
    set y_low [expr {$cy - $half_h + 1.0}]
    set y_high [expr {$cy + $half_h - 1.0}]
    set jump [jumper $bottom_plate [expr {$bottom_left + 0.5}] $y_low $y_high]
    set via_x [expr {$plate_left - 2.0}]
    set jump [jumper $plate $via_x $y_low $y_high]
    rect metal4 [expr {$via_x - 0.3}] [expr {$jump - 0.3}] [expr {$plate_left + 0.5}] [expr {$jump + 0.3}]
    via3 $via_x $jump
    set y [expr {$y + 2 * $half_h + 2.0}]
}

# spines
foreach net [array names spine_x] {
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    rect metal4 [expr {$spine_x($net) - 0.15}] [expr {$low - 0.3}] [expr {$spine_x($net) + 0.15}] [expr {$high + 0.3}]
}

# labels on every net, ports numbered in the schematic's order
set index 0
foreach net [lsort [array names label_at]] {
    lassign $label_at($net) x y layer
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net center $layer
}
foreach net $ports {
    lassign $label_at($net) x y layer
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    select area label
    port make [incr index]
}

finish
quit -noprompt
