# device ratings over a transient: the largest voltage between any two terminals of a 1.8 V
# device, and the gate-to-channel and drain-to-source voltages of a g5v0d10v5 device
# usage: tclsh benches/ratings.tcl RUN_FOLDER INSTANCE RAW...
# the devices come from the run's own deck and cells (run.sp, cells.spice), so extracted
# blocks and devices added later are checked without a list kept by hand

namespace eval ratings {}

proc ratings::read_text {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# logical lines of spice text, lower case, continuations joined, comments dropped
proc ratings::spice_lines {text} {
    set lines {}
    foreach line [split [string tolower $text] "\n"] {
        set line [string trim [regsub {[;$].*} $line {}]]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "a continuation line with nothing before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# subcircuits as name -> {ports lines}, and the lines outside them under the name {}
proc ratings::parse {texts} {
    set circuits [dict create {} [list {} {}]]
    foreach text $texts {
        set current {}
        foreach line [spice_lines $text] {
            set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
            switch -- [lindex $words 0] {
                .subckt {
                    set current [lindex $words 1]
                    set ports {}
                    foreach word [lrange $words 2 end] {
                        if {[string first = $word] < 0 && $word ne "params:"} {
                            lappend ports $word
                        }
                    }
                    dict set circuits $current [list $ports {}]
                }
                .ends {
                    set current {}
                }
                default {
                    lassign [dict get $circuits $current] ports body
                    lappend body $words
                    dict set circuits $current [list $ports $body]
                }
            }
        }
    }
    return $circuits
}

proc ratings::kind {model} {
    if {[regexp {^sky130_fd_pr__[np]fet_g5v0d10v5$} $model]} {
        return thick
    }
    if {[regexp {^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$} $model]} {
        return thin
    }
    return {}
}

# the mos devices under one instance of the top level, each as {path kind drain gate source body model}
# with the nodes named as ngspice saves them
proc ratings::devices {circuits instance} {
    set found {}
    foreach words [lindex [dict get $circuits {}] 1] {
        if {[lindex $words 0] eq $instance} {
            set found $words
        }
    }
    if {$found eq {}} {
        error "no instance $instance at the top level"
    }
    set devices {}
    expand $circuits $found {} [dict create 0 0 gnd 0] devices
    if {[llength $devices] == 0} {
        error "no mos device under $instance"
    }
    return $devices
}

proc ratings::expand {circuits words prefix map devices_name} {
    upvar 1 $devices_name devices
    set name [lindex $words 0]
    set nodes {}
    set model {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0 || $word eq "params:"} {
            break
        }
        lappend nodes $word
    }
    set model [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]
    set path [expr {$prefix eq {} ? $name : "$prefix.$name"}]
    set mapped {}
    foreach node $nodes {
        lappend mapped [node_name $node $prefix $map]
    }
    set kind [kind $model]
    if {$kind eq {} && [regexp {^sky130_fd_pr__.*fet} $model]} {
        error "$path: no rating for $model"
    }
    if {$kind ne {}} {
        if {[llength $mapped] != 4} {
            error "$path: [llength $mapped] nodes on a $model"
        }
        lappend devices [list $path $kind {*}$mapped $model]
        return
    }
    if {![dict exists $circuits $model]} {
        return
    }
    lassign [dict get $circuits $model] ports body
    if {[llength $ports] != [llength $mapped]} {
        error "$path: [llength $mapped] nodes on $model of [llength $ports] ports"
    }
    set inner [dict create 0 0 gnd 0]
    foreach port $ports node $mapped {
        dict set inner $port $node
    }
    foreach line $body {
        if {[string index [lindex $line 0] 0] eq "x"} {
            expand $circuits $line $path $inner devices
        }
    }
}

proc ratings::node_name {node prefix map} {
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    if {$prefix eq {}} {
        return $node
    }
    return "$prefix.$node"
}

# an ngspice binary raw file of one real plot, as {names data points}
proc ratings::read_raw {path} {
    if {![file readable $path]} {
        error "no raw file $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set marker [string first "Binary:\n" $data]
    if {$marker < 0} {
        error "raw file $path has no binary section"
    }
    set header [split [string range $data 0 [expr {$marker - 1}]] "\n"]
    set count {}
    set points {}
    set names {}
    set in_variables 0
    foreach line $header {
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
            continue
        }
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string first complex $flags] >= 0} {
            error "raw file $path is complex"
        }
        if {[string match Variables:* $line]} {
            set in_variables 1
            continue
        }
        if {$in_variables && [regexp {^\s+\d+\s+(\S+)\s+\S+} $line -> name]} {
            regexp {^v\((.*)\)$} [string tolower $name] -> name
            lappend names [string tolower $name]
        }
    }
    if {$count eq {} || $points eq {} || [llength $names] != $count || $points < 2} {
        error "raw file $path has a garbled header"
    }
    set body [string range $data [expr {$marker + 8}] end]
    if {[string length $body] != 8 * $count * $points} {
        error "raw file $path holds [string length $body] bytes for $points points of $count variables"
    }
    return [list $names $body $points]
}

# the largest voltage of each node pair {a b} over the record, a above b and b above a,
# as pair -> {above_value above_time below_value below_time}
proc ratings::extremes {raw pairs} {
    lassign $raw names body points
    set count [llength $names]
    # ground is the extra slot at the end of each row
    set index_of [dict create 0 $count]
    set position 0
    foreach name $names {
        dict set index_of $name $position
        incr position
    }
    set firsts {}
    set seconds {}
    foreach pair $pairs {
        foreach node $pair {
            if {![dict exists $index_of $node]} {
                error "node $node is not in the record"
            }
        }
        lappend firsts [dict get $index_of [lindex $pair 0]]
        lappend seconds [dict get $index_of [lindex $pair 1]]
    }
    set above [lrepeat [llength $pairs] -1e30]
    set below [lrepeat [llength $pairs] -1e30]
    set above_times [lrepeat [llength $pairs] 0.0]
    set below_times [lrepeat [llength $pairs] 0.0]
    set width [expr {8 * $count}]
    for {set point 0} {$point < $points} {incr point} {
        binary scan $body @[expr {$point * $width}]q$count row
        lappend row 0.0
        set time [lindex $row 0]
        set slot 0
        foreach first $firsts second $seconds {
            set difference [expr {[lindex $row $first] - [lindex $row $second]}]
            if {$difference > [lindex $above $slot]} {
                lset above $slot $difference
                lset above_times $slot $time
            }
            if {-$difference > [lindex $below $slot]} {
                lset below $slot [expr {-$difference}]
                lset below_times $slot $time
            }
            incr slot
        }
    }
    set largest [dict create]
    foreach pair $pairs a $above at $above_times b $below bt $below_times {
        dict set largest $pair [list $a $at $b $bt]
    }
    return $largest
}

# the checks of a device as {figure terminal terminal sense}: sense both takes either sign,
# high the first terminal above the second only. The g5v0d10v5 devices are drawn alike on both
# sides, and the extraction names either side the drain: a gate below an nfet's source or drain
# (above a pfet's) stands across that side's drift region, which the drain-to-source rating
# covers, while a gate above either (below, for a pfet) stands across the channel
proc ratings::checks {device} {
    lassign $device path kind
    if {$kind eq "thin"} {
        set list {}
        foreach pair {{drain gate} {source gate} {body gate} {drain source} {drain body} {source body}} {
            lappend list [list rating_thin_v {*}$pair both]
        }
        return $list
    }
    if {[string match *pfet* [lindex $device 6]]} {
        set channel {{source gate} {drain gate}}
    } else {
        set channel {{gate source} {gate drain}}
    }
    return [list \
        [list rating_thick_gate_v {*}[lindex $channel 0] high] \
        [list rating_thick_gate_v {*}[lindex $channel 1] high] \
        [list rating_thick_gate_v gate body both] \
        [list rating_thick_drain_v drain source both]]
}

proc ratings::terminal {device name} {
    lindex $device [dict get {drain 2 gate 3 source 4 body 5} $name]
}

# the worst device of each figure over every record, as figure -> {value device terminals time}
proc ratings::judge {devices raws} {
    set pairs {}
    foreach device $devices {
        foreach check [checks $device] {
            lassign $check - one two
            set pair [lsort [list [terminal $device $one] [terminal $device $two]]]
            if {[lindex $pair 0] ne [lindex $pair 1]} {
                lappend pairs $pair
            }
        }
    }
    set pairs [lsort -unique $pairs]
    set worst [dict create]
    foreach path $raws {
        set largest [extremes [read_raw $path] $pairs]
        foreach device $devices {
            foreach check [checks $device] {
                lassign $check figure one two sense
                if {![dict exists $worst $figure]} {
                    dict set worst $figure [list 0.0 [lindex $device 0] none 0.0]
                }
                set high [terminal $device $one]
                set low [terminal $device $two]
                if {$high eq $low} {
                    continue
                }
                lassign [dict get $largest [lsort [list $high $low]]] above above_time below below_time
                # above is the sorted pair's first node over its second
                if {[lindex [lsort [list $high $low]] 0] ne $high} {
                    lassign [list $below $below_time $above $above_time] above above_time below below_time
                }
                set candidates [list [list $above $above_time "$one-$two"]]
                if {$sense eq "both"} {
                    lappend candidates [list $below $below_time "$two-$one"]
                }
                foreach candidate $candidates {
                    lassign $candidate value time terminals
                    if {$value > [lindex [dict get $worst $figure] 0]} {
                        dict set worst $figure [list $value [lindex $device 0] $terminals $time]
                    }
                }
            }
        }
    }
    return $worst
}

proc ratings::report {folder instance raws} {
    set texts {}
    foreach name {run.sp cells.spice} {
        lappend texts [read_text [file join $folder $name]]
    }
    set devices [devices [parse $texts] $instance]
    if {[llength $raws] == 0} {
        error "no raw file to judge"
    }
    set worst [judge $devices $raws]
    set counts [dict create thin 0 thick 0]
    foreach device $devices {
        dict incr counts [lindex $device 1]
    }
    puts "ratings: [dict get $counts thin] devices of 1.8 V and [dict get $counts thick] of 5 V under $instance"
    foreach figure {rating_thin_v rating_thick_gate_v rating_thick_drain_v} {
        if {![dict exists $worst $figure]} {
            continue
        }
        lassign [dict get $worst $figure] value device terminals time
        puts [format "%s = %.4f" $figure $value]
        puts [format "%s at %s, %s, %.4g us" $figure $device $terminals [expr {1e6 * $time}]]
    }
}

if {[info script] eq $::argv0} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh benches/ratings.tcl RUN_FOLDER INSTANCE RAW..."
        exit 2
    }
    lassign $argv folder instance
    set instance [string tolower $instance]
    set raws {}
    foreach raw [lrange $argv 2 end] {
        lappend raws [file join $folder $raw]
    }
    if {[catch {ratings::report $folder $instance $raws} message]} {
        puts stderr "ratings.tcl: $message"
        exit 1
    }
}
