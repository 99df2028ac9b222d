package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
set cases [file join $root tests cases]
set scratch [file join [tcltest::temporaryDirectory] measure.[pid]]
file mkdir $scratch

# table of signals sampled every step from 0 to stop
proc write_table {name names stop step body} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        puts $channel " [join [apply [list t $body] $t] {  }]"
    }
    close $channel
    return $path
}

proc figures {script} {
    set channel [open |[list tclsh [file join $::root benches measure.tcl] {*}$script 2>@1]]
    set text [read $channel]
    if {[catch {close $channel}]} {
        return "failed: $text"
    }
    set found [dict create]
    foreach {- name value} [regexp -all -inline {(\w+) = (\S+)} $text] {
        dict set found $name $value
    }
    return $found
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

set pi [expr {acos(-1)}]
set omega [expr {2 * $pi * 3.5e6}]

# known answers

test tone-amplitude {a 0.1 V tone on a 0.5 V offset} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 4000} {incr index} {
        set t [expr {$index * 1e-9}]
        lappend times $t
        lappend values [expr {0.5 + 0.1 * sin($omega * $t + 0.3) + 0.02 * sin(3 * $omega * $t)}]
    }
    lassign [measure::window $times $values 0 [expr {12 / 3.5e6}]] times values
    list [near [measure::tone $times $values 3.5e6] 0.1 1e-3] [near [measure::tone $times $values 10.5e6] 0.02 1e-3]
} -result {1 1}

test echo-gain {out ten times pad gives 20 dB, and the reverse gives -20 dB} -body {
    set path [write_table echo.txt {time v(pad) v(out)} 4e-6 1e-9 {
        list $t [expr {0.036 + 0.01 * sin($::omega * $t)}] [expr {0.5 + 0.1 * sin($::omega * $t - 1.0)}]
    }]
    set forward [figures [list echo $path 1e-6 [expr {1e-6 + 8 / 3.5e6}] 3.5e6 0 0.5e-6]]
    set reverse [write_table reverse.txt {time v(pad) v(out)} 4e-6 1e-9 {
        list $t [expr {0.036 + 0.1 * sin($::omega * $t)}] [expr {0.5 + 0.01 * sin($::omega * $t)}]
    }]
    set backward [figures [list echo $reverse 1e-6 [expr {1e-6 + 8 / 3.5e6}] 3.5e6 0 0.5e-6]]
    list [near [dict get $forward echo_gain_db] 20 0.02] [near [dict get $backward echo_gain_db] -20 0.02] \
        [near [dict get $forward echo_out_mv] 200 1] [near [dict get $forward echo_pad_mv] 20 0.1] \
        [near [dict get $forward pad_dc_v] 0.036 1e-3]
} -result {1 1 1 1 1}

test hd3-level {a third harmonic at one hundredth gives -40 dBc} -body {
    set path [write_table hd3.txt {time v(out)} 4e-6 0.5e-9 {
        list $t [expr {0.5 + 0.2 * sin($::omega * $t) + 0.002 * sin(3 * $::omega * $t + 0.5)}]
    }]
    set found [figures [list hd3 $path 1e-6 [expr {1e-6 + 8 / 3.5e6}] 3.5e6]]
    list [near [dict get $found hd3_dbc] -40 0.05] [near [dict get $found out_vpp] 0.4 0.005]
} -result {1 1}

test settle-exponential {a 100 mV step settling with 1 us to 10 mV takes ln 10 us} -body {
    set path [write_table settle.txt {time v(out)} 20e-6 10e-9 {
        list $t [expr {$t < 1e-6 ? 0.6 : 0.5 + 0.1 * exp(-($t - 1e-6) / 1e-6)}]
    }]
    set found [figures [list settle $path 1e-6 0.01]]
    near [dict get $found settle_us] [expr {log(10)}] 0.02
} -result 1

test settle-rising {a rising approach settles as a falling one} -body {
    set path [write_table rising.txt {time v(out)} 20e-6 10e-9 {
        list $t [expr {$t < 1e-6 ? 0.4 : 0.5 - 0.1 * exp(-($t - 1e-6) / 2e-6)}]
    }]
    set found [figures [list settle $path 1e-6 0.01]]
    near [dict get $found settle_us] [expr {2 * log(10)}] 0.03
} -result 1

test psrr-worst-either-order {the worse rail is picked whichever it is} -body {
    set first [file join $scratch psrr1.txt]
    set channel [open $first w]
    puts $channel " frequency signal vdd_gain vdd5_gain"
    puts $channel " 3.5e6 10 0.1 0.2"
    close $channel
    set second [file join $scratch psrr2.txt]
    set channel [open $second w]
    puts $channel " frequency signal vdd_gain vdd5_gain"
    puts $channel " 3.5e6 10 0.2 0.1"
    close $channel
    set one [figures [list psrr $first]]
    set two [figures [list psrr $second]]
    list [near [dict get $one psrr_db] 33.98 0.01] [near [dict get $two psrr_db] 33.98 0.01] \
        [near [dict get $one psrr_vdd_db] 40 0.01] [near [dict get $two psrr_vdd5_db] 40 0.01]
} -result {1 1 1 1}

test worst-low-order {the smallest value wins in both orders} -body {
    list [measure::worst_low {a 3 b 1}] [measure::worst_low {b 1 a 3}] [measure::worst_low {a -2 b 1}]
} -result {{b 1} {b 1} {a -2}}

# a noise plot as ngspice writes it: three points, the middle one at 3.5 MHz, with the switch in two
# fingers whose terms add, and a term of another device that must be left out
proc write_noise_raw {name fingers} {
    set path [file join $::scratch $name]
    set names {frequency onoise_spectrum onoise.m.xdut.xchannel.xsw.x1.msky130_fd_pr__nfet_g5v0d10v5
        onoise.m.xdut.xchannel.xsw.x5.msky130_fd_pr__nfet_g5v0d10v5 onoise.m.xdut.xchannel.xsw.x3.msky130_fd_pr__nfet_01v8
        onoise.m.xdut.xchannel.xamp.xcore.x2.msky130_fd_pr__nfet_g5v0d10v5}
    set header [list "Title: noise" "Date: today" "Plotname: Noise Spectral Density Curves" "Flags: real" \
        "No. Variables: [llength $names]" "No. Points: 3" "Variables:"]
    set index 0
    foreach variable $names {
        lappend header "\t$index\t$variable\tnoise"
        incr index
    }
    set channel [open $path wb]
    puts -nonewline $channel "[join $header \n]\nBinary:\n"
    foreach frequency {3.49e6 3.5e6 3.51e6} {
        lassign $fingers first second
        puts -nonewline $channel [binary format q* [list $frequency 1.0 $first $second 5e-15 7e-15]]
    }
    close $channel
    return $path
}

test noise-negative-switch {a negative switch term is replaced by the thermal noise of its on-resistance} -body {
    set path [file join $scratch noise.txt]
    set channel [open $path w]
    puts $channel " frequency total gain ron element_total"
    # 8 nV/rtHz at the input with a gain of 10, switch term -1e-17 V2/Hz at out; 12 nV/rtHz with the element
    puts $channel " 3.5e6 [expr {(8e-9 * 10) ** 2}] 10 50 [expr {(12e-9 * 10) ** 2}]"
    close $channel
    set source [write_noise_raw noise_source.raw {-0.4e-17 -0.6e-17}]
    set element [write_noise_raw noise_element.raw {-0.5e-17 -0.5e-17}]
    set found [figures [list noise $path $source $element 27]]
    set thermal [expr {4 * 1.380649e-23 * 300.15 * 50}]
    set expected [expr {1e9 * sqrt((8e-9) ** 2 + 1e-17 / 100 + $thermal)}]
    set with_element [expr {1e9 * sqrt((12e-9) ** 2 + 1e-17 / 100 + $thermal)}]
    list [near [dict get $found input_nv] $expected 0.01] [near [dict get $found switch_nv] [expr {1e9 * sqrt($thermal)}] 0.01] \
        [near [dict get $found element_nv] $with_element 0.01] [near [dict get $found switch_model_nv2] -0.1 1e-4]
} -result {1 1 1 1}

test noise-positive-switch {a positive switch term above the thermal estimate is kept, both fingers counted} -body {
    set path [file join $scratch noise2.txt]
    set channel [open $path w]
    puts $channel " frequency total gain ron element_total"
    puts $channel " 3.5e6 [expr {(8e-9 * 10) ** 2}] 10 1 [expr {(8e-9 * 10) ** 2}]"
    close $channel
    set source [write_noise_raw noise2_source.raw [list [expr {(2e-9 * 10) ** 2 / 2}] [expr {(2e-9 * 10) ** 2 / 2}]]]
    set element [write_noise_raw noise2_element.raw {1e-18 1e-18}]
    set found [figures [list noise $path $source $element 27]]
    list [near [dict get $found input_nv] 8 0.01] [near [dict get $found switch_nv] 2 0.01]
} -result {1 1}

test noise-no-element {a noise table without the element run fails} -body {
    set path [file join $scratch noise3.txt]
    set channel [open $path w]
    puts $channel " frequency total gain ron"
    puts $channel " 3.5e6 6.4e-15 10 50"
    close $channel
    set source [write_noise_raw noise3_source.raw {1e-17 1e-17}]
    string match failed* [figures [list noise $path $source $source 27]]
} -result 1

test noise-no-switch {a noise record without a term of the switch fails} -body {
    set path [file join $scratch noise4.raw]
    set channel [open $path wb]
    puts -nonewline $channel "Title: noise\nPlotname: Noise\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tnoise\nBinary:\n"
    puts -nonewline $channel [binary format q* {1 1 2 1 3 1}]
    close $channel
    list [catch {measure::switch_noise $path 1} message] $message
} -match glob -result {1 *no term of the switch*}

test noise-missing-record {a missing noise record fails} -body {
    set path [file join $scratch noise2.txt]
    string match failed* [figures [list noise $path [file join $scratch none.raw] [file join $scratch none.raw] 27]]
} -result 1

# bad input must fail

test missing-table {a missing table fails} -body {
    figures [list echo [file join $scratch none.txt] 0 1e-6 3.5e6 0 1e-7]
} -match glob -result {failed: *no table*}

test garbled-table {a value that is no number fails} -body {
    figures [list psrr [file join $cases garbled.txt]]
} -match glob -result {failed: *no number*}

test ragged-table {a row with a missing value fails} -body {
    figures [list psrr [file join $cases ragged.txt]]
} -match glob -result {failed: *values for*}

test nan-table {ngspice's nan fails} -body {
    figures [list noise [file join $cases nan.txt] [file join $scratch noise_source.raw] [file join $scratch noise_element.raw] 27]
} -match glob -result {failed: *no number*}

test window-outside {a window past the end of the record fails} -body {
    set path [write_table short.txt {time v(out)} 1e-6 1e-9 {list $t 0.5}]
    figures [list hd3 $path 0.5e-6 2e-6 3.5e6]
} -match glob -result {failed: *not inside the record*}

test missing-column {a table without the named column fails} -body {
    set path [write_table nocolumn.txt {time v(pad)} 4e-6 1e-9 {list $t 0.5}]
    figures [list echo $path 1e-6 2e-6 3.5e6 0 1e-7]
} -match glob -result {failed: *no column v(out)*}

test unknown-kind {an unknown kind fails} -body {
    figures [list gain x.txt]
} -match glob -result {failed: *unknown kind*}

file delete -force $scratch
# tables

test table-cells-verbatim {numbers in a table keep the text they were given, and an empty cell reads none} -body {
    measure::rst_table {name value} {{gain 0.000} {pole 1.386e+06} {span 31.60} {open {}}}
} -result "====  =========
name  value
====  =========
gain  0.000
pole  1.386e+06
span  31.60
open  none
====  ========="

test table-none-width {a column of empty cells is as wide as none} -body {
    measure::rst_table {a b} {{x {}}}
} -result "=  ====
a  b
=  ====
x  none
=  ===="

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
puts "measure: $passed passed, $failed failed"
cleanupTests
exit [expr {$failed > 0}]
