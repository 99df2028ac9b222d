# figures from the tables that the decks write with wrdata
# usage: tclsh benches/measure.tcl KIND FILE ARGS...

namespace eval measure {}

source [file join [file dirname [file normalize [info script]]] ratings.tcl]

# the lines of a text file, which must exist
proc measure::read_lines {path what} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    return $lines
}

# ngspice in batch mode, its log written as it runs; results are echoed as
# 'result NAME VALUE'. d_cosim reports a missing or mismatched vvp only as a
# message and ngspice may then hang or exit 0, so a bad line stops the run
proc measure::run_ngspice {deck log} {
    set output [open $log w]
    set input [open |[list stdbuf -oL ngspice -b $deck < /dev/null 2>@1] r]
    set results [dict create]
    set fault {}
    while {[gets $input line] >= 0} {
        puts $output $line
        if {[catch {check_line $line} message]} {
            set fault $message
            break
        }
        if {[regexp {^result (\S+) (\S+)\s*$} $line -> name value]} {
            dict set results $name $value
        }
    }
    close $output
    if {$fault ne {}} {
        foreach process [pid $input] {
            catch {exec kill $process}
        }
        catch {close $input}
        error "$fault on $deck (see $log)"
    }
    if {[catch {close $input} message]} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    return $results
}

proc measure::check_line {line} {
    if {[regexp -nocase {^\s*(error|fatal)} $line]
            || [string match "*simulation(s) aborted*" $line]
            || [string match "*analysis not run*" $line]
            || [string match "*Unable to open input file*" $line]
            || [string match "*mismatched XSPICE/co-simulator*" $line]} {
        error "ngspice reported '[string trim $line]'"
    }
}

# wrdata table with wr_singlescale and wr_vecnames
proc measure::read_table {path} {
    set lines [measure::read_lines $path "table"]
    if {[llength $lines] < 2} {
        error "table $path has no rows"
    }
    set names [string tolower [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} {
            error "table $path, line $row: [llength $line] values for [llength $names] names"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "table $path, line $row: '$value' is no number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc measure::column {table name} {
    set name [string tolower $name]
    if {![dict exists $table $name]} {
        error "no column $name"
    }
    return [dict get $table $name]
}

# samples of a column inside a time window, as {times values}
proc measure::window {times values from to} {
    set inside_times {}
    set inside_values {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend inside_times $time
            lappend inside_values $value
        }
    }
    set slack [expr {1e-3 * ($to - $from)}]
    if {[llength $inside_times] < 2 || [lindex $times 0] > $from + $slack || [lindex $times end] < $to - $slack} {
        error "the window $from to $to is not inside the record"
    }
    return [list $inside_times $inside_values]
}

proc measure::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc measure::peak_to_peak {values} {
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# amplitude of one frequency over a window, mean removed, trapezoidal integration
proc measure::tone {times values frequency} {
    set offset [mean $values]
    set omega [expr {2 * acos(-1) * $frequency}]
    set in_phase 0.0
    set quadrature 0.0
    set previous_time {}
    foreach time $times value $values {
        set value [expr {$value - $offset}]
        set cosine [expr {$value * cos($omega * $time)}]
        set sine [expr {$value * sin($omega * $time)}]
        if {$previous_time ne {}} {
            set step [expr {$time - $previous_time}]
            set in_phase [expr {$in_phase + 0.5 * $step * ($cosine + $previous_cosine)}]
            set quadrature [expr {$quadrature + 0.5 * $step * ($sine + $previous_sine)}]
        }
        set previous_time $time
        set previous_cosine $cosine
        set previous_sine $sine
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    return [expr {2 * hypot($in_phase, $quadrature) / $span}]
}

proc measure::db {ratio} {
    if {$ratio <= 0} {
        error "no level in dB for a ratio of $ratio"
    }
    return [expr {20 * log10($ratio)}]
}

# the smallest of named values, as {name value}
proc measure::worst_low {named} {
    if {[dict size $named] == 0} {
        error "nothing to compare"
    }
    set worst {}
    dict for {name value} $named {
        if {$worst eq {} || $value < [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    return $worst
}

# time after start until the record stays within band of its final value
proc measure::settle_time {times values start band final} {
    set last_out $start
    foreach time $times value $values {
        if {$time >= $start && abs($value - $final) > $band} {
            set last_out $time
        }
    }
    if {$last_out >= [lindex $times end]} {
        error "the record never settles within $band"
    }
    return [expr {$last_out - $start}]
}

proc measure::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# commands, one for each kind of bench

proc measure::echo {path from to frequency base_from base_to} {
    set table [read_table $path]
    set times [column $table time]
    set pad [column $table v(pad)]
    set out [column $table v(out)]
    lassign [window $times $pad $from $to] window_times window_pad
    lassign [window $times $out $from $to] - window_out
    lassign [window $times $pad $base_from $base_to] - base_pad
    set gain [expr {[tone $window_times $window_out $frequency] / [tone $window_times $window_pad $frequency]}]
    figure echo_gain_db [db $gain]
    figure echo_pad_mv [expr {1e3 * [peak_to_peak $window_pad]}]
    figure echo_out_mv [expr {1e3 * [peak_to_peak $window_out]}]
    figure pad_dc_v [mean $base_pad]
}

proc measure::hd3 {path from to frequency} {
    set table [read_table $path]
    lassign [window [column $table time] [column $table v(out)] $from $to] times out
    set first [tone $times $out $frequency]
    set third [tone $times $out [expr {3 * $frequency}]]
    figure out_vpp [peak_to_peak $out]
    figure hd3_dbc [db [expr {$third / $first}]]
}

proc measure::settle {path start band} {
    set table [read_table $path]
    set times [column $table time]
    set out [column $table v(out)]
    set end [lindex $times end]
    lassign [window $times $out [expr {$end - 0.1 * ($end - $start)}] $end] - tail
    set settle [settle_time $times $out $start $band [mean $tail]]
    figure settle_us [expr {1e6 * $settle}]
}

proc measure::psrr {path} {
    set table [read_table $path]
    set signal [lindex [column $table signal] 0]
    set rejection [dict create]
    foreach rail {vdd vdd5} {
        set supply [lindex [column $table ${rail}_gain] 0]
        dict set rejection $rail [db [expr {$signal / $supply}]]
        figure psrr_${rail}_db [dict get $rejection $rail]
    }
    figure psrr_db [lindex [worst_low $rejection] 1]
}

# the switch's own output noise at each point of a noise plot written as a raw file: the sum of the
# terms of every g5v0d10v5 device in trsw, one on the schematic and one a finger once drawn
proc measure::switch_terms {path} {
    lassign [ratings::read_raw $path] names body points
    set columns {}
    set index 0
    foreach name $names {
        if {[string match {onoise.m.xdut.xchannel.xsw.*.msky130_fd_pr__nfet_g5v0d10v5} $name]} {
            lappend columns $index
        }
        incr index
    }
    if {[llength $columns] == 0} {
        error "noise record $path holds no term of the switch"
    }
    set sums {}
    for {set point 0} {$point < $points} {incr point} {
        binary scan $body @[expr {8 * [llength $names] * $point}]q[llength $names] row
        set sum 0.0
        foreach column $columns {
            set sum [expr {$sum + [lindex $row $column]}]
        }
        lappend sums $sum
    }
    return $sums
}

proc measure::switch_noise {path point} {
    set sums [switch_terms $path]
    if {$point >= [llength $sums]} {
        error "noise record $path has no point $point"
    }
    return [lindex $sums $point]
}

# the kit gives an on nfet_g5v0d10v5 negative thermal noise, so its own term is
# replaced by 4kT times its measured on-resistance wherever that is larger
proc measure::noise {path source_raw element_raw temperature} {
    set table [read_table $path]
    set total [lindex [column $table total] 0]
    set switch [switch_noise $source_raw 1]
    set gain [lindex [column $table gain] 0]
    set resistance [lindex [column $table ron] 0]
    if {$total <= 0 || $gain <= 0 || $resistance <= 0} {
        error "noise table $path holds a total, gain or on-resistance that is not positive"
    }
    set thermal [expr {4 * 1.380649e-23 * ($temperature + 273.15) * $resistance * $gain * $gain}]
    set kept [expr {max($switch, $thermal)}]
    set corrected [expr {$total - $switch + $kept}]
    figure switch_ron_ohm $resistance
    figure switch_nv [expr {1e9 * sqrt($kept) / $gain}]
    figure switch_model_nv2 [expr {1e18 * $switch / ($gain * $gain)}]
    figure input_nv [expr {1e9 * sqrt($corrected) / $gain}]

    # the same channel with the element at the pad in place of the source
    set element_total [lindex [column $table element_total] 0]
    set element_switch [switch_noise $element_raw 1]
    if {$element_total <= 0} {
        error "noise table $path holds an element total that is not positive"
    }
    set element_corrected [expr {$element_total - $element_switch + max($element_switch, $thermal)}]
    figure element_nv [expr {1e9 * sqrt($element_corrected) / $gain}]
}

if {[info script] eq $::argv0} {
    set kind [lindex $argv 0]
    if {$kind ni {echo hd3 settle psrr noise}} {
        puts stderr "measure.tcl: unknown kind '$kind'"
        exit 2
    }
    if {[catch {measure::$kind {*}[lrange $argv 1 end]} message]} {
        puts stderr "measure.tcl $kind: $message"
        exit 1
    }
}

# simple rst table from a header row and rows of cells
proc measure::rst_table {header rows} {
    set filled {}
    foreach row $rows {
        set cells {}
        foreach cell $row {
            # never through expr, which would turn 0.000 into 0.0
            if {$cell eq {}} {
                set cell none
            }
            lappend cells $cell
        }
        lappend filled $cells
    }
    set rows $filled
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set lines [list [join $rule "  "]]
    foreach row [linsert $rows 0 $header] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
        if {$row eq $header} {
            lappend lines [join $rule "  "]
        }
    }
    lappend lines [join $rule "  "]
    return [join $lines "\n"]
}

proc measure::paragraph {text} {
    set lines {}
    set line {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne {} && [string length "$line $word"] > 100} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    return "[join $lines \n]\n\n"
}
