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
