# comparator layout on the kit's device generators
# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl

# input pair as one 18-finger pmos device: dummy, AA BB BB AA AA BB BB AA, dummy (A on inp),
# every drain strip inner and the tail on the outer strips
set pair {w 5 l 1 nf 18}
set pair_strips {tail tail dp tail dn tail dn tail dp tail dp tail dn tail dn tail dp tail tail}
set pair_a {{1 2} {7 10} {15 16}}
set pair_b {{3 6} {11 14}}
set pair_tracks {dp -1.8 tail 0 dn 1.8}

# device kinds: generator, parameters, strip and pad ends (y from the cell centre)
set kinds {
    n05   {nfet_01v8 {w 0.5 l 0.15 nf 1} -0.405 0.37}
    n1    {nfet_01v8 {w 1 l 0.15 nf 1} -0.655 0.62}
    n2    {nfet_01v8 {w 1 l 0.3 nf 2} -0.655 0.62}
    p1    {pfet_01v8 {w 1 l 0.15 nf 1} 0.68 -0.64}
    p2    {pfet_01v8 {w 1 l 0.3 nf 2} 0.68 -0.64}
    ptail {pfet_01v8 {w 1 l 2 nf 1} 0.68 -0.64}
}

# rows left to right as groups of abutted cells: name kind gate strips [ring side]
set nmos_row {
    {{MIB1 n05 on {vss reset_n} left}}
    {{MLC1 n1 reset_n {qb stack1} left} {MLD1 n1 out {stack1 vss}} {M5 n1 op {vss on}}
     {M7 n1 clkb {on vss}} {M9 n1 clkb {vss dp}}}
    {{MCKN n2 clk {vss clkb vss} left}}
    {{M10 n1 clkb {dn vss}} {M8 n1 clkb {vss op}} {M6 n1 on {op vss}}
     {MLD0 n1 qb {vss stack0}} {MLC0 n1 set_n {stack0 out} right}}
    {{MIB0 n05 op {set_n vss} right}}
}
set pmos_row {
    {{MIA1 p1 on {vdd reset_n} left} {MLA1 p1 reset_n {qb vdd}} {MLB1 p1 out {vdd qb}}
     {M3 p1 op {dp on}} {MTA ptail clkb {tail vdd}} {MCKP p2 clk {clkb vdd clkb}}
     {MTB ptail clkb {vdd tail}} {M4 p1 on {op dn}} {MLB0 p1 qb {out vdd}}
     {MLA0 p1 set_n {vdd out}} {MIA0 p1 op {set_n vdd} right}}
}
set group_gap 0.6
set track_pitch 0.48
set riser_pitch 0.8

# tracks in each channel: a between the pair and the nmos row, b_low and b_high for the
# nmos and pmos gates, c above the pmos row
set capacity {a 5 b_low 6 b_high 6 c 5}
set ports {inp inn clk out vdd vss}

source [file join [file dirname [info script]] draw.tcl]
begin comparator

proc label_at {net layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net center $layer
}

# a channel pin is a metal1 end carried on metal1 to its net's track in a channel,
# a row pin sits on a metal2 track inside a row
proc channel_pin {channel net x end} {
    global pins
    lappend pins [list $channel $net $x $end]
}

proc row_pin {net x y} {
    global fixed
    via1 $x $y
    dict lappend fixed [list $net $y] $x
}

proc kind_cell {kind ring} {
    global kinds
    lassign [dict get $kinds $kind] type parameters
    set extra [dict get {none {} left {viagl 80} right {viagr 80}} $ring]
    set gates [expr {[string index $kind 0] eq "n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    device $type {*}$parameters guard 1 {*}$gates {*}$extra
}

# one row of groups centred on x = 0; nmos strips go down and gates up, pmos the reverse
proc draw_row {groups y below above} {
    global kinds group_gap
    set width [expr {-$group_gap}]
    foreach group $groups {
        foreach entry $group {
            lassign $entry name kind gate strips ring
            if {$ring eq ""} { set ring none }
            set width [expr {$width + 2 * [half_width [kind_cell $kind $ring]]}]
        }
        set width [expr {$width + $group_gap}]
    }
    set x [expr {-$width / 2.0}]
    foreach group $groups {
        foreach entry $group {
            lassign $entry name kind gate strips ring
            if {$ring eq ""} { set ring none }
            lassign [dict get $kinds $kind] type parameters strip_end pad_y
            set cell [kind_cell $kind $ring]
            set half [half_width $cell]
            set centre [expr {$x + $half}]
            place $cell X$name $centre $y
            set nf [dict get $parameters nf]
            set pitch [expr {[dict get $parameters l] + 0.29}]
            set up [expr {$strip_end > 0}]
            set strip_channel [expr {$up ? $above : $below}]
            set gate_channel [expr {$up ? $below : $above}]
            for {set j 0} {$j <= $nf} {incr j} {
                set strip [expr {$centre + ($j - $nf / 2.0) * $pitch}]
                channel_pin $strip_channel [lindex $strips $j] $strip [expr {$y + $strip_end}]
            }
            set first [expr {$centre + (0.5 - $nf / 2.0) * $pitch}]
            set last [expr {$centre + ($nf - 0.5 - $nf / 2.0) * $pitch}]
            rect metal1 [expr {$first - 0.145}] [expr {$y + $pad_y - 0.115}] [expr {$last + 0.145}] [expr {$y + $pad_y + 0.115}]
            channel_pin $gate_channel $gate $first [expr {$y + $pad_y}]
            if {$ring ne "none"} {
                set side [expr {$ring eq "left" ? $centre - $half : $centre + $half}]
                channel_pin $strip_channel [expr {$up ? "vdd" : "vss"}] $side $y
            }
            set x [expr {$x + 2 * $half}]
        }
        set x [expr {$x + $group_gap}]
    }
    return $width
}

# vertical plan from the capacities; a track needs clearance only from foreign metal1,
# so channels reach over the rings up to the strip ends and gate pads
set pair_cell [device pfet_01v8_lvt w [dict get $pair w] l [dict get $pair l] nf [dict get $pair nf] guard 1 topc 1 botc 1 viagl 80]
lassign [half_size $pair_cell] pair_half_x pair_half_y
proc last_track {where} {
    global base capacity track_pitch
    expr {$base($where) + ([dict get $capacity $where] - 1) * $track_pitch}
}
set base(a) [expr {[dict get $pair w] / 2.0 + 0.32 + 0.48}]
set nmos_y [expr {[last_track a] + 0.815}]
set base(b_low) [expr {$nmos_y + 1.19}]
set base(b_high) [expr {$base(b_low) + [dict get $capacity b_low] * $track_pitch}]
set pmos_y [expr {[last_track b_high] + 1.055}]
set base(c) [expr {$pmos_y + 0.52}]
foreach where {a b_low b_high c} { set ceiling($where) [expr {[last_track $where] + 0.16}] }

# input pair
set y 0
dict with pair {
    place $pair_cell XPAIR 0 $y
    set pitch [expr {$l + 0.29}]
    set pad [expr {($l - 0.04) / 2.0}]
    foreach {net offset} $pair_tracks { set track($net) [expr {$y + $offset}] }
    for {set j 0} {$j <= $nf} {incr j} {
        set net [lindex $pair_strips $j]
        row_pin $net [expr {($j - $nf / 2.0) * $pitch}] $track($net)
    }
    channel_pin a vdd [expr {-$pair_half_x}] $y
    set top_y [expr {$y + $w / 2.0 + 0.32}]
    set bottom_y [expr {$y - $w / 2.0 - 0.32}]
    foreach {groups bar_y net} [list $pair_a $top_y inp $pair_b $bottom_y inn] {
        foreach range $groups {
            lassign $range first last
            set from [expr {($first + 0.5 - $nf / 2.0) * $pitch}]
            set to [expr {($last + 0.5 - $nf / 2.0) * $pitch}]
            rect metal1 [expr {$from - $pad}] [expr {$bar_y - 0.16}] [expr {$to + $pad}] [expr {$bar_y + 0.16}]
            via1 [expr {($from + $to) / 2.0}] $bar_y
        }
        set from [expr {([lindex $groups 0 0] + 0.5 - $nf / 2.0) * $pitch - 0.3}]
        set to [expr {([lindex $groups end 1] + 0.5 - $nf / 2.0) * $pitch + 0.3}]
        rect metal2 $from [expr {$bar_y - 0.16}] $to [expr {$bar_y + 0.16}]
        set label_xy($net) [list metal2 [expr {($from + $to) / 2.0}] $bar_y]
    }

    # dummies: top pad tied to the outer tail strip
    foreach finger [list 0 [expr {$nf - 1}]] strip [list 0 $nf] {
        set fx [expr {($finger + 0.5 - $nf / 2.0) * $pitch}]
        set sx [expr {($strip - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$fx - $pad}] [expr {$top_y - 0.16}] [expr {$fx + $pad}] [expr {$top_y + 0.16}]
        rect metal1 [expr {min($sx - 0.115, $fx)}] [expr {$y + $w / 2.0 - 0.3}] \
            [expr {max($sx + 0.115, $fx)}] [expr {$top_y + 0.16}]
    }
}

draw_row $nmos_row $nmos_y a b_low
draw_row $pmos_row $pmos_y b_high c

# segments: one per net in each channel and each row track
set segments {}
foreach pin $pins {
    lassign $pin channel net x end
    dict lappend channel_x [list $channel $net] $x
}
dict for {key xs} $channel_x { lappend segments [list {*}$key $xs] }
dict for {key xs} $fixed {
    lassign $key net y
    lappend segments [list row:$y $net $xs]
}

proc span {segment} {
    global base ceiling
    lassign $segment where net xs
    if {[string match row:* $where]} {
        set y [string range $where 4 end]
        return [list [expr {$y - 0.16}] [expr {$y + 0.16}]]
    }
    list [expr {$base($where) - 0.16}] [expr {$ceiling($where)}]
}

# risers on metal3 for nets with more than one segment, each near the mean of its pins
set risers {}
foreach net [lsort -unique [lmap segment $segments {lindex $segment 1}]] {
    set own [lsearch -all -inline -index 1 $segments $net]
    if {[llength $own] < 2} continue
    set xs [concat {*}[lmap segment $own {lindex $segment 2}]]
    set low 1e9
    set high -1e9
    foreach segment $own {
        lassign [span $segment] a b
        set low [expr {min($low, $a)}]
        set high [expr {max($high, $b)}]
    }
    set want [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    lappend wanted [list $net $want $low $high [expr {$high - $low}]]
}
proc clear {x low high} {
    global risers riser_pitch
    foreach other $risers {
        lassign $other - ox olow ohigh
        if {abs($x - $ox) < $riser_pitch && $low < $ohigh + 0.3 && $high > $olow - 0.3} { return 0 }
    }
    return 1
}

# the two halves of the latch get mirrored risers, so both sides carry equal wire
set mirrors {on op op on dp dn dn dp set_n reset_n reset_n set_n out qb qb out stack0 stack1 stack1 stack0}
foreach entry $wanted { set plan([lindex $entry 0]) [lrange $entry 1 3] }

# the tail and clkb swing at the strobe, so they couple into both halves alike: the tail
# rises on the axis and clkb on a pair of risers either side of it
lassign $plan(tail) - low high
lappend risers [list tail 0.0 $low $high]
set riser_x(tail) 0.0
lassign $plan(clkb) - low high
lappend risers [list clkb $riser_pitch $low $high] [list clkb [expr {-$riser_pitch}] $low $high]
set riser_x(clkb) $riser_pitch
set twin(clkb) [expr {-$riser_pitch}]

# clk rises well clear of the op riser, which it would otherwise run beside
lassign $plan(clk) - low high
lappend risers [list clk 6.5 $low $high]
set riser_x(clk) 6.5
foreach entry [lsort -real -decreasing -index 4 $wanted] {
    lassign $entry net want low high
    if {[info exists riser_x($net)]} continue
    set partner [expr {[dict exists $mirrors $net] && [info exists plan([dict get $mirrors $net])] ? [dict get $mirrors $net] : ""}]
    if {$partner ne ""} {
        lassign $plan($partner) partner_want partner_low partner_high
        set want [expr {($want - $partner_want) / 2.0}]
    }
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {round(($want + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.05) * 20) / 20.0}]
        if {![clear $x $low $high]} continue
        if {$partner eq ""} break
        if {abs(2 * $x) >= $riser_pitch && [clear [expr {-$x}] $partner_low $partner_high]} break
    }
    lappend risers [list $net $x $low $high]
    set riser_x($net) $x
    if {$partner ne ""} {
        lappend risers [list $partner [expr {-$x}] $partner_low $partner_high]
        set riser_x($partner) [expr {-$x}]
    }
}

# tracks by the left-edge rule, one net's segment to a track; a segment whose mirror
# partner already has a track takes the same one where it fits
proc fits {intervals from to} {
    foreach interval $intervals {
        lassign $interval a b
        if {$from < $b + 0.2 && $to > $a - 0.2} { return 0 }
    }
    return 1
}
# gate channels in a fixed order: the clocks next to the gate pads, so no gate pin crosses
# them, then a static latch net, and on and op side by side, so each sees the same neighbours
set fixed_slots {
    b_low {clkb 0 clk 1 out 2 reset_n 2 on 3 op 4 qb 5 set_n 5}
    b_high {clkb 5 clk 4 out 3 reset_n 3 on 2 op 1 qb 0 set_n 0}
}
foreach where {a b_low b_high c} {
    set own [lsearch -all -inline -index 0 $segments $where]
    set ranges {}
    foreach segment $own {
        lassign $segment - net xs
        if {[info exists riser_x($net)]} { lappend xs $riser_x($net) }
        if {[info exists twin($net)]} { lappend xs $twin($net) }
        lappend ranges [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
    }
    set ends {}
    set slot_of {}
    foreach range [lsort -real -index 1 $ranges] {
        lassign $range net from to
        set order {}
        if {[dict exists $mirrors $net] && [dict exists $slot_of [dict get $mirrors $net]]} {
            lappend order [dict get $slot_of [dict get $mirrors $net]]
        }
        for {set k 0} {$k < [llength $ends]} {incr k} { lappend order $k }
        set slot -1
        if {[dict exists $fixed_slots $where $net]} {
            set slot [dict get $fixed_slots $where $net]
            while {[llength $ends] <= $slot} { lappend ends {} }
            if {![fits [lindex $ends $slot] $from $to]} { error "$net does not fit slot $slot of $where" }
        } else {
            foreach k $order {
                if {[fits [lindex $ends $k] $from $to]} { set slot $k; break }
            }
        }
        if {$slot < 0} { set slot [llength $ends]; lappend ends {} }
        lset ends $slot [concat [lindex $ends $slot] [list [list $from $to]]]
        dict set slot_of $net $slot
        set track_y [expr {$base($where) + $slot * $track_pitch}]
        set track([list $where $net]) $track_y
        rect metal2 $from [expr {$track_y - 0.16}] $to [expr {$track_y + 0.16}]
        if {[info exists riser_x($net)]} { via2 $riser_x($net) $track_y; lappend reach($net) $track_y }
        if {[info exists twin($net)]} { via2 $twin($net) $track_y }
        if {![info exists label_xy($net)]} { set label_xy($net) [list metal2 [expr {($from + $to) / 2.0}] $track_y] }
    }
    if {[llength $ends] > [dict get $capacity $where]} {
        error "channel $where needs [llength $ends] tracks"
    }
}
# dp and dn row tracks run the same length over the pair, so each crosses as many strips
set pair_reach 0
foreach segment $segments {
    lassign $segment where net xs
    if {![string match row:* $where] || $net ni {dp dn}} continue
    foreach x $xs { set pair_reach [expr {max($pair_reach, abs($x))}] }
}
foreach segment $segments {
    lassign $segment where net xs
    if {![string match row:* $where]} continue
    set y [string range $where 4 end]
    if {[info exists riser_x($net)]} { lappend xs $riser_x($net) }
    if {[info exists twin($net)]} { lappend xs $twin($net) }
    if {$net in {dp dn}} { lappend xs [expr {-$pair_reach}] $pair_reach }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.16}]
    if {[info exists riser_x($net)]} { via2 $riser_x($net) $y; lappend reach($net) $y }
    if {[info exists twin($net)]} { via2 $twin($net) $y }
}

# metal1 from every channel pin to its track
foreach pin $pins {
    lassign $pin channel net x end
    set track_y $track([list $channel $net])
    rect metal1 [expr {$x - 0.13}] [expr {min($end, $track_y)}] [expr {$x + 0.13}] [expr {max($end, $track_y)}]
    via1 $x $track_y
}

# a riser spans its partner's heights too, so both cross the same tracks
foreach net [array names riser_x] {
    set x $riser_x($net)
    set heights $reach($net)
    if {[dict exists $mirrors $net]} { lappend heights {*}$reach([dict get $mirrors $net]) }
    foreach at [concat $x [expr {[info exists twin($net)] ? $twin($net) : {}}]] {
        rect metal3 [expr {$at - 0.15}] [tcl::mathfunc::min {*}$heights] [expr {$at + 0.15}] [tcl::mathfunc::max {*}$heights]
    }
}

# port labels
set index 0
foreach net $ports {
    label_at $net {*}$label_xy($net)
}
foreach net $ports {
    lassign $label_xy($net) layer x y
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    port make [incr index]
}

finish
quit -noprompt
