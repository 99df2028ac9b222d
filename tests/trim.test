package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches trim.tcl]

# row {out out_ref out_first out_second pad_first pad_second} with a given
# offset at the input in mV and a closed-loop gain
proc row {offset_mv gain} {
    set out_ref 0.5
    set out [expr {$out_ref + $gain * $offset_mv * 1e-3}]
    set out_first [expr {$out_ref + $gain * 0.030}]
    set out_second [expr {$out_ref + $gain * 0.046}]
    return [list $out $out_ref $out_first $out_second 0.030 0.046]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# known answers

test offset-known {out 10 mV above out_ref at a gain of 10 is 1.0 mV at the input} -body {
    set row {0.510 0.500 0.300 0.460 0.030 0.046}
    set figures [trim::summary $row [list $row]]
    list [near [dict get $figures offset_untrimmed_mv] 1.0 1e-9] [near [dict get $figures offset_mv] 1.0 1e-9]
} -result {1 1}

test offset-sign {out 10 mV below out_ref gives -1.0 mV untrimmed, and 1.0 mV as the worst magnitude} -body {
    set row {0.490 0.500 0.300 0.460 0.030 0.046}
    set figures [trim::summary $row [list $row]]
    list [near [dict get $figures offset_untrimmed_mv] -1.0 1e-9] [near [dict get $figures offset_mv] 1.0 1e-9]
} -result {1 1}

test offset-gain {the same 10 mV at out is 0.5 mV at a gain of 20, so a gain off by a factor of 2 shows} -body {
    set row {0.510 0.500 0.300 0.620 0.030 0.046}
    set figures [trim::summary $row [list $row]]
    near [dict get $figures offset_untrimmed_mv] 0.5 1e-9
} -result 1

test pad-order {pad levels given high first give the same gain} -body {
    set row {0.510 0.500 0.460 0.300 0.046 0.030}
    near [dict get [trim::summary $row [list $row]] offset_untrimmed_mv] 1.0 1e-9
} -result 1

test untrimmed-apart {the untrimmed row is reported alone and never counts as the worst trimmed one} -body {
    set figures [trim::summary [row 6.0 10] [list [row 0.2 10] [row -0.3 10]]]
    list [near [dict get $figures offset_untrimmed_mv] 6.0 1e-9] [near [dict get $figures offset_mv] 0.3 1e-9]
} -result {1 1}

test worst-last {the largest magnitude wins when it comes last} -body {
    near [dict get [trim::summary [row 3.0 10] [list [row 0.2 10] [row -0.8 10]]] offset_mv] 0.8 1e-9
} -result 1

test worst-first {the largest magnitude wins when it comes first} -body {
    near [dict get [trim::summary [row 3.0 10] [list [row -0.8 10] [row 0.2 10]]] offset_mv] 0.8 1e-9
} -result 1

test worst-gains {each row uses its own gain} -body {
    near [dict get [trim::summary [row 3.0 10] [list [row 0.6 8] [row -0.5 12]]] offset_mv] 0.6 1e-9
} -result 1

# bad input must fail

test no-trimmed {an empty trimmed list fails} -body {
    trim::summary [row 1.0 10] {}
} -returnCodes error -match glob -result {*no trimmed points*}

test short-row {a row of five values fails} -body {
    trim::summary [row 1.0 10] [list [lrange [row 0.2 10] 0 4]]
} -returnCodes error -match glob -result {*six values*}

test short-untrimmed {a short untrimmed row fails too} -body {
    trim::summary [lrange [row 1.0 10] 0 4] [list [row 0.2 10]]
} -returnCodes error -match glob -result {*six values*}

test nan-value {ngspice's nan fails} -body {
    trim::summary [row 1.0 10] [list [lreplace [row 0.2 10] 0 0 nan]]
} -returnCodes error -match glob -result {*no number*}

test infinite-value {an infinite value fails} -body {
    trim::summary [row 1.0 10] [list [lreplace [row 0.2 10] 3 3 inf]]
} -returnCodes error -match glob -result {*no number*}

test garbled-value {a value that is no number fails} -body {
    trim::summary [lreplace [row 1.0 10] 1 1 0.5V] [list [row 0.2 10]]
} -returnCodes error -match glob -result {*no number*}

test equal-pads {equal pad levels fail} -body {
    trim::summary [row 1.0 10] [list {0.502 0.500 0.300 0.460 0.030 0.030}]
} -returnCodes error -match glob -result {*pad levels are equal*}

test low-gain {a gain below 1 fails} -body {
    trim::summary [row 1.0 10] [list {0.502 0.500 0.300 0.310 0.030 0.046}]
} -returnCodes error -match glob -result {*below 1*}

test inverted-gain {a falling output, a negative gain, fails} -body {
    trim::summary [row 1.0 10] [list {0.502 0.500 0.460 0.300 0.030 0.046}]
} -returnCodes error -match glob -result {*below 1*}

# trim DAC span at codes 0 and 31 against code 16, referred by the nominal row's gain

test span-known {out 100 mV below and 120 mV above out_ref at a gain of 10 is -10 and +12 mV} -body {
    set span [trim::span [row 0.5 10] [row 0 10] {0.400 0.500} {0.620 0.500}]
    list [near [dict get $span dac_span_low_mv] -10.0 1e-9] [near [dict get $span dac_span_high_mv] 12.0 1e-9]
} -result {1 1}

test span-gain {the same levels at a gain of 20 give half the span} -body {
    set span [trim::span [row 0.5 20] [row 0 20] {0.400 0.500} {0.620 0.500}]
    list [near [dict get $span dac_span_low_mv] -5.0 1e-9] [near [dict get $span dac_span_high_mv] 6.0 1e-9]
} -result {1 1}

test span-centre {an offset of 2 mV at code 16 is taken off both ends, not added} -body {
    set span [trim::span [row 0.5 10] [row 2 10] {0.400 0.500} {0.620 0.500}]
    list [near [dict get $span dac_span_low_mv] -12.0 1e-9] [near [dict get $span dac_span_high_mv] 10.0 1e-9]
} -result {1 1}

test span-centre-negative {an offset of -2 mV at code 16 moves both ends the other way} -body {
    set span [trim::span [row 0.5 10] [row -2 10] {0.400 0.500} {0.620 0.500}]
    list [near [dict get $span dac_span_low_mv] -8.0 1e-9] [near [dict get $span dac_span_high_mv] 14.0 1e-9]
} -result {1 1}

test span-swapped {code 0 above code 31, a DAC that runs backwards, fails} -body {
    trim::span [row 0.5 10] [row 0 10] {0.620 0.500} {0.400 0.500}
} -returnCodes error -match glob -result {*not below*}

test span-short {a pair of one value fails} -body {
    trim::span [row 0.5 10] [row 0 10] {0.400} {0.620 0.500}
} -returnCodes error -match glob -result {*two values*}

test span-garbled-centre {a garbled code-16 row fails} -body {
    trim::span [row 0.5 10] {nan 0.500 0.3 0.46 0.03 0.046} {0.400 0.500} {0.620 0.500}
} -returnCodes error -match glob -result {*no number*}

test span-nan {a nan in a pair fails} -body {
    trim::span [row 0.5 10] [row 0 10] {0.400 0.500} {nan 0.500}
} -returnCodes error -match glob -result {*no number*}

test span-bad-gain {a nominal row with a gain below 1 fails} -body {
    trim::span {0.502 0.500 0.300 0.310 0.030 0.046} [row 0 10] {0.400 0.500} {0.620 0.500}
} -returnCodes error -match glob -result {*below 1*}

# search tables as ngspice writes them: reset from 20 ns, start seen at the
# 150 ns clock edge, five strobes of one clock, done at 5 us

set scratch [file join [tcltest::temporaryDirectory] trim.[pid]]
file mkdir $scratch

# values before start may be changed with early {trim BITS half 0|1 strobe 0|1 done 0|1},
# and trimh once done with half 0|1
proc search_table {name args} {
    set options [dict merge {code 12 half 1 strobes 5 early {trim 10000 half 0 strobe 0 done 0}} $args]
    set early [dict get $options early]
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel " time v(cmp_clk) v(cmp_out) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(trimh) v(out)\
        v(xdut.xchannel.out_ref)"
    set final [format %05b [dict get $options code]]
    for {set step 0} {$step <= 1200} {incr step} {
        set ns [expr {5 * $step}]
        if {$ns < 160} {
            set trim [dict get $early trim]
            set half [dict get $early half]
            set strobe [dict get $early strobe]
            set done [dict get $early done]
        } else {
            set trim $final
            if {$ns < 5000} {
                set trim 10000
            }
            set strobe 0
            foreach start [lrange {950 1950 2950 3950 4650} 0 [dict get $options strobes]-1] {
                if {$ns >= $start && $ns < $start + 100} {
                    set strobe 1
                }
            }
            set done [expr {$ns >= 5000}]
            set half [expr {$done ? [dict get $options half] : 0}]
        }
        set row [list [expr {$ns * 1e-9}] [expr {1.8 * $strobe}] 0 [expr {1.8 * $done}]]
        foreach bit [split $trim {}] {
            lappend row [expr {1.8 * $bit}]
        }
        lappend row [expr {1.8 * $half}] 0.47 0.47
        puts $channel " [join $row {  }]"
    }
    close $channel
    return $path
}

test search-code {a clean search gives its final code, trimh high and no hold errors} -body {
    set search [trim::read_search [search_table clean.txt code 12] 1.8]
    list [dict get $search code] [dict get $search half] [dict get $search hold_errors]
} -result {12 1 0}

test search-half-low {trimh still low once done, a residual left uncentred, fails} -body {
    trim::read_search [search_table half.txt half 0] 1.8
} -returnCodes error -match glob -result {*trimh is low once done*}

test reset-half {trimh high before start fails} -body {
    trim::read_search [search_table early_half.txt early {trim 10000 half 1 strobe 0 done 0}] 1.8
} -returnCodes error -match glob -result {*trimh 1*reset values*}

test search-code-other {another final code is read as such} -body {
    dict get [trim::read_search [search_table other.txt code 19] 1.8] code
} -result 19

test reset-trim {trim at 00000 before start, a reset that never acted, fails} -body {
    trim::read_search [search_table trim.txt early {trim 00000 half 0 strobe 0 done 0}] 1.8
} -returnCodes error -match glob -result {*trim 00000*reset values*}

test reset-done {done high before start fails} -body {
    trim::read_search [search_table done.txt early {trim 10000 half 0 strobe 0 done 1}] 1.8
} -returnCodes error -match glob -result {*done 1*reset values*}

test reset-strobe {cmp_clk high before start fails} -body {
    trim::read_search [search_table strobe.txt early {trim 10000 half 0 strobe 1 done 0}] 1.8
} -returnCodes error -match glob -result {*cmp_clk 1*reset values*}

test search-strobes {four strobes fail} -body {
    trim::read_search [search_table four.txt strobes 4] 1.8
} -returnCodes error -match glob -result {*4 comparator strobes*}

test search-missing {a missing search table fails} -body {
    trim::read_search [file join $scratch none.txt] 1.8
} -returnCodes error -match glob -result {*no search table*}

test search-columns {a table with other columns fails} -body {
    set path [file join $scratch columns.txt]
    set channel [open $path w]
    puts $channel " time v(out)"
    puts $channel " 0 0.5"
    close $channel
    trim::read_search $path 1.8
} -returnCodes error -match glob -result {*has columns*}

# ngspice's log: a vvp that fails to load is only a message, and ngspice can
# exit 0 or hang after it; tests/cases/cosim.sp loads cosim.vvp from the run folder

proc cosim_run {module} {
    set folder [file join $::scratch cosim_$module]
    file mkdir $folder
    file copy -force [file join $::root tests cases cosim.sp] $folder
    if {$module ne "missing"} {
        exec iverilog -g2012 -o [file join $folder cosim.vvp] [file join $::root tests cases cosim_$module.sv]
    }
    set current [pwd]
    cd $folder
    set status [catch {measure::run_ngspice cosim.sp cosim.log} message]
    cd $current
    return [list $status $message]
}

test cosim-matching {a vvp with the deck's ports runs and its output reaches 1.8 V} -body {
    lassign [cosim_run copy] status results
    list $status [near [dict get $results copy_high] 1.8 0.01]
} -result {0 1}

test cosim-missing {a missing vvp fails} -body {
    lassign [cosim_run missing] status message
    list $status [regexp {Unable to open input file|mismatched XSPICE/co-simulator} $message]
} -result {1 1}

test cosim-wrong {a vvp with one input more than the deck fails} -body {
    cosim_run wide
} -match glob -result {1 *mismatched XSPICE/co-simulator input counts*}

test log-unable {the missing-file line alone fails} -body {
    measure::check_line "cosim.vvp: Unable to open input file."
} -returnCodes error -match glob -result {*Unable to open input file*}

test log-mismatch {the mismatch line alone fails} -body {
    measure::check_line "Instance: asar   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0."
} -returnCodes error -match glob -result {*mismatched*}

test log-noise-not-run {a noise analysis that stored nothing fails} -body {
    measure::check_line "Error: no data saved for Noise analysis; analysis not run"
} -returnCodes error -match glob -result {*analysis not run*}

test log-aborted {an aborted simulation fails, whatever the case of its line} -body {
    measure::check_line "  simulation(s) aborted"
} -returnCodes error -match glob -result {*aborted*}

test log-clean {an ordinary line passes} -body {
    measure::check_line "result finished 1"
} -result {}

file delete -force $scratch

# sourcing defines the procedures and runs nothing, even without the SIGNOFF_* variables

test source-quiet {the bench does not run when sourced} -body {
    set script [format {
        foreach name [array names env SIGNOFF_*] { unset env($name) }
        source {%s}
        puts [llength [info procs ::trim::*]]
    } [file join $root benches trim.tcl]]
    string trim [exec tclsh << $script 2>@1]
} -match regexp -result {^[1-9][0-9]*$}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
puts "trim: $passed passed, $failed failed"
cleanupTests
exit [expr {$failed > 0}]
