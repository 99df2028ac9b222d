package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]
set cases [file join $root tests cases]
set scratch [file join [tcltest::temporaryDirectory] model.[pid]]
file mkdir $scratch

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# samples of A0/((1 + jf/f1)(1 + jf/f2)) as {frequencies reals imags}
proc two_pole {a0 f1 f2 frequencies} {
    set reals {}
    set imags {}
    foreach frequency $frequencies {
        set x1 [expr {$frequency / $f1}]
        set x2 [expr {$frequency / $f2}]
        set real [expr {1 - $x1 * $x2}]
        set imag [expr {$x1 + $x2}]
        set magnitude [expr {$real * $real + $imag * $imag}]
        lappend reals [expr {$a0 * $real / $magnitude}]
        lappend imags [expr {-$a0 * $imag / $magnitude}]
    }
    return [list $frequencies $reals $imags]
}

set fit_frequencies {1e4 1e6 1.5e6 2e6 3.5e6 5e6 7e6 2e7}

# a record of two columns sampled every step over a window
proc record {stop step body} {
    set times {}
    set inputs {}
    set outputs {}
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        lassign [apply [list t $body] $t] input output
        lappend times $t
        lappend inputs $input
        lappend outputs $output
    }
    return [list $times $inputs $outputs]
}

set pi [expr {acos(-1)}]

# open-loop fit

test fit-known {a known two-pole response gives back A0, p1 and p2} -body {
    lassign [two_pole 121.2 1.38e6 61.5e6 $fit_frequencies] frequencies reals imags
    set fit [model::fit_open_loop $frequencies $reals $imags 1e6 7e6]
    list [near [dict get $fit a0] 121.2 0.01] [near [dict get $fit p1_hz] 1.38e6 1e3] \
        [near [dict get $fit p2_hz] 61.5e6 1e5]
} -result {1 1 1}

test fit-poles-apart {a second pole at twice the frequency comes back at twice the frequency} -body {
    lassign [two_pole 121.2 1.38e6 123e6 $fit_frequencies] frequencies reals imags
    set fit [model::fit_open_loop $frequencies $reals $imags 1e6 7e6]
    near [dict get $fit p2_hz] 123e6 2e5
} -result 1

test fit-residual {the fit of an exact two-pole response leaves almost no residual, one pole moved leaves one} -body {
    lassign [two_pole 121.2 1.38e6 61.5e6 $fit_frequencies] frequencies reals imags
    set fit [model::fit_open_loop $frequencies $reals $imags 1e6 7e6]
    lassign [model::fit_residual $fit $frequencies $reals $imags 1e6 7e6] exact_db exact_deg
    dict set fit p1_hz 2.76e6
    lassign [model::fit_residual $fit $frequencies $reals $imags 1e6 7e6] moved_db moved_deg
    list [expr {$exact_db < 0.01 && $exact_deg < 0.1}] [expr {$moved_db > 1.0 && $moved_deg > 5.0}]
} -result {1 1}

test fit-sign {an inverting open loop, the sign swapped, fails} -body {
    lassign [two_pole 121.2 1.38e6 61.5e6 $fit_frequencies] frequencies reals imags
    set negated {}
    foreach value $reals {
        lappend negated [expr {-$value}]
    }
    set swapped {}
    foreach value $imags {
        lappend swapped [expr {-$value}]
    }
    model::fit_open_loop $frequencies $negated $swapped 1e6 7e6
} -returnCodes error -match glob -result {*not a positive gain*}

test fit-ragged {columns of unequal length fail} -body {
    lassign [two_pole 121.2 1.38e6 61.5e6 $fit_frequencies] frequencies reals imags
    model::fit_open_loop $frequencies [lrange $reals 0 end-1] $imags 1e6 7e6
} -returnCodes error -match glob -result {*differ in length*}

test fit-nan {a nan sample fails} -body {
    lassign [two_pole 121.2 1.38e6 61.5e6 $fit_frequencies] frequencies reals imags
    model::fit_open_loop $frequencies [lreplace $reals 3 3 nan] $imags 1e6 7e6
} -returnCodes error -match glob -result {*no number*}

test fit-no-band {no samples in the fit band fails} -body {
    lassign [two_pole 121.2 1.38e6 61.5e6 $fit_frequencies] frequencies reals imags
    model::fit_open_loop $frequencies $reals $imags 1e8 2e8
} -returnCodes error -match glob -result {*fewer than two*}

# closed loop from the parameters

test closed-loop-low {far below the poles the gain is A0/(1 + A0 beta)} -body {
    set parameters [dict create a0 1000.0 beta 0.1 p1_hz 1e9 p2_hz 1e10 ron_ohm 0 cin_f 0]
    near [lindex [model::closed_loop $parameters 1e3] 0] [expr {1000.0 / 101.0}] 1e-6
} -result 1

test closed-loop-beta {beta doubled halves the gain of a high-gain loop} -body {
    set parameters [dict create a0 1e6 beta 0.05 p1_hz 1e9 p2_hz 1e10 ron_ohm 0 cin_f 0]
    set first [lindex [model::closed_loop $parameters 1e3] 0]
    dict set parameters beta 0.1
    set second [lindex [model::closed_loop $parameters 1e3] 0]
    list [near $first 20.0 1e-3] [near $second 10.0 1e-3]
} -result {1 1}

test closed-loop-input {the input section alone is 3 dB down at 1/(2 pi R C)} -body {
    set parameters [dict create a0 1e9 beta 1.0 p1_hz 1e15 p2_hz 1e16 ron_ohm 1000 cin_f 1e-9]
    near [lindex [model::closed_loop $parameters [expr {1 / (2 * $pi * 1e-6)}]] 0] [expr {1 / sqrt(2)}] 1e-6
} -result 1

# block figures

test capacitance-known {lna_in/pad of 1/(1 + j 0.01) at 52 Ohm and 3.5 MHz} -body {
    set x 0.01
    set c [model::input_capacitance [expr {1 / (1 + $x * $x)}] [expr {-$x / (1 + $x * $x)}] 52 3.5e6]
    near $c [expr {$x / (2 * $pi * 3.5e6 * 52)}] 1e-18
} -result 1

test capacitance-lead {lna_in leading the pad fails} -body {
    model::input_capacitance 1.0 0.001 52 3.5e6
} -returnCodes error -match glob -result {*leads the pad*}

test noise-known {a total of (10 nV times a gain of 10)^2 with no switch term is 10 nV} -body {
    near [model::input_noise 1e-14 0 10 1e-9 27] 1e-8 1e-15
} -result 1

test noise-switch {a negative switch term is replaced by 4kTR} -body {
    set thermal [expr {4 * 1.380649e-23 * 300.15 * 50 * 100}]
    set total [expr {1e-14 - 1e-16}]
    near [model::input_noise $total -1e-16 10 50 27] [expr {sqrt(1e-14 + $thermal) / 10}] 1e-15
} -result 1

test noise-nan {a nan total fails} -body {
    model::input_noise nan 0 10 50 27
} -returnCodes error -match glob -result {*no number*}

test limits-tanh {out = tanh(x) has half its peak slope at out = +/-0.7071} -body {
    set inputs {}
    set outputs {}
    for {set index -300} {$index <= 300} {incr index} {
        set x [expr {$index * 0.01}]
        lappend inputs $x
        lappend outputs [expr {tanh($x)}]
    }
    lassign [model::limits $inputs $outputs] low high
    list [near $low -0.7071 0.01] [near $high 0.7071 0.01]
} -result {1 1}

test limits-unreached {a sweep that never compresses fails} -body {
    model::limits {0 1 2 3 4 5} {0 10 20 30 40 50}
} -returnCodes error -match glob -result {*both output limits*}

# records

test tone-gain-known {a 3.5 MHz tone with out ten times the input gives 10} -body {
    lassign [record 4e-6 2e-9 {list [expr {0.005 * sin(2 * acos(-1) * 3.5e6 * $t)}] \
        [expr {0.5 + 0.05 * sin(2 * acos(-1) * 3.5e6 * $t - 0.3)}]}] times inputs outputs
    near [model::tone_gain $times $inputs $outputs 3.5e6 0 4e-6] 10.0 1e-3
} -result 1

test tone-gain-factor {out at five times the input gives 5, so a factor of 2 shows} -body {
    lassign [record 4e-6 2e-9 {list [expr {0.005 * sin(2 * acos(-1) * 3.5e6 * $t)}] \
        [expr {0.025 * sin(2 * acos(-1) * 3.5e6 * $t)}]}] times inputs outputs
    near [model::tone_gain $times $inputs $outputs 3.5e6 0 4e-6] 5.0 1e-3
} -result 1

test tone-gain-window {a window outside the record fails} -body {
    lassign [record 4e-6 2e-9 {list [expr {sin($t * 1e7)}] [expr {sin($t * 1e7)}]}] times inputs outputs
    model::tone_gain $times $inputs $outputs 3.5e6 2e-6 6e-6
} -returnCodes error -match glob -result {*not inside the record*}

# two echoes of 1 mV and 2 mV at 3.5 MHz in 2 us windows from 0 and 4 us,
# 10 uV of the same tone everywhere else, so the SNRs are 40 and 46.02 dB
proc echo_record {first second} {
    return [record 20e-6 2e-9 [string map [list @FIRST@ $first @SECOND@ $second] {
        set phase [expr {2 * acos(-1) * 3.5e6 * $t}]
        if {$t < 2e-6} {
            set level @FIRST@
        } elseif {$t >= 4e-6 && $t < 6e-6} {
            set level @SECOND@
        } else {
            set level 1e-5
        }
        list 0 [expr {$level * sin($phase)}]
    }]]
}

test snr-known {echoes of 1 and 2 mV over a floor of 10 uV} -body {
    lassign [echo_record 1e-3 2e-3] times - outputs
    set snrs [model::echo_snr $times $outputs 3.5e6 {0 4e-6} {8e-6 10e-6 12e-6 14e-6} 2e-6]
    list [near [lindex $snrs 0] 40.0 0.05] [near [lindex $snrs 1] 46.02 0.05]
} -result {1 1}

test snr-worst-first {the weaker echo first is the worst} -body {
    lassign [echo_record 1e-3 2e-3] times - outputs
    set snrs [model::echo_snr $times $outputs 3.5e6 {0 4e-6} {8e-6 10e-6 12e-6 14e-6} 2e-6]
    lindex [model::worst $snrs] 0
} -result 0

test snr-worst-last {the weaker echo last is the worst} -body {
    lassign [echo_record 2e-3 1e-3] times - outputs
    set snrs [model::echo_snr $times $outputs 3.5e6 {0 4e-6} {8e-6 10e-6 12e-6 14e-6} 2e-6]
    list [lindex [model::worst $snrs] 0] [near [lindex [model::worst $snrs] 1] 40.0 0.05]
} -result {1 1}

test snr-silent {quiet windows with no noise fail} -body {
    lassign [record 20e-6 2e-9 {list 0 [expr {$t < 2e-6 ? sin(2e7 * $t) : 0.0}]}] times - outputs
    model::echo_snr $times $outputs 3.5e6 {0} {8e-6 10e-6} 2e-6
} -returnCodes error -match glob -result {*no noise*}

test snr-none {no echoes fail} -body {
    model::worst {}
} -returnCodes error -match glob -result {*no echoes*}

test density-known {white samples of sigma 1 mV every 2 ns are 63.2 nV/rtHz} -body {
    expr {srand(7)}
    set values {}
    for {set index 0} {$index < 200000} {incr index} {
        # Box-Muller
        set u [expr {1.0 - rand()}]
        set v [expr {rand()}]
        lappend values [expr {1e-3 * sqrt(-2 * log($u)) * cos(2 * acos(-1) * $v)}]
    }
    set density [model::density $values 2e-9 3.5e6 1000]
    near $density [expr {1e-3 * sqrt(2 * 2e-9)}] 6e-9
} -result 1

test density-short {a record shorter than a segment fails} -body {
    model::density {1 2 3} 2e-9 3.5e6 1000
} -returnCodes error -match glob -result {*shorter than one segment*}

test linearity-known {a line of gain 10 with a 2 mV bump at one point} -body {
    set inputs {}
    set outputs {}
    for {set index 0} {$index <= 100} {incr index} {
        set x [expr {$index * 1e-3}]
        lappend inputs $x
        lappend outputs [expr {0.5 + 10 * $x + ($index == 50 ? 2e-3 : 0)}]
    }
    lassign [model::linearity $inputs $outputs 0 0.1] gain error
    list [near $gain 10.0 1e-3] [near $error 2e-3 1e-4]
} -result {1 1}

# parameter files

test parameters-read {the case file reads with every parameter} -body {
    set parameters [model::read_parameters [file join $cases model_params.txt]]
    list [dict size $parameters] [dict get $parameters beta]
} -result {12 0.0909091}

test parameters-round-trip {written parameters read back the same} -body {
    set parameters [model::read_parameters [file join $cases model_params.txt]]
    set path [file join $scratch round.txt]
    model::write_parameters $path $parameters
    set back [model::read_parameters $path]
    near [dict get $back p2_hz] 61.5e6 1e-3
} -result 1

test parameters-missing {a file without cin_f fails} -body {
    model::read_parameters [file join $cases model_params_missing.txt]
} -returnCodes error -match glob -result {*cin_f missing*}

test parameters-garbled {a line without its equals sign fails} -body {
    model::read_parameters [file join $cases model_params_garbled.txt]
} -returnCodes error -match glob -result {*is no parameter*}

test parameters-absent {a missing file fails} -body {
    model::read_parameters [file join $cases model_params_absent.txt]
} -returnCodes error -match glob -result {*no parameter file*}

test parameters-write-missing {writing without beta fails} -body {
    set parameters [model::read_parameters [file join $cases model_params.txt]]
    model::write_parameters [file join $scratch short.txt] [dict remove $parameters beta]
} -returnCodes error -match glob -result {*beta missing*}

# the model in Icarus

set vvp {}
catch {set vvp [model::compile $scratch]} compiled

test model-compiles {iverilog builds the model and its bench} -body {
    file exists [file join $scratch model.vvp]
} -result 1

test model-tone {a tone through the model matches the transfer function at 3.5 MHz} -body {
    set parameters [file join $cases model_params.txt]
    set record [file join $scratch tone.txt]
    model::simulate $vvp $parameters $record {+mode=tone +steps=10000 +frequency=3.5e6 +amplitude=0.005}
    lassign [model::read_record $record] times pads outs
    set gain [model::tone_gain $times $pads $outs 3.5e6 10e-6 18e-6]
    set expected [lindex [model::closed_loop [model::read_parameters $parameters] 3.5e6] 0]
    near [measure::db $gain] [measure::db $expected] 0.01
} -result 1

test model-offset {without a signal out sits at out_ref plus the gain times the offset} -body {
    set parameters [file join $cases model_params.txt]
    set record [file join $scratch quiet.txt]
    model::simulate $vvp $parameters $record {+mode=tone +steps=100 +frequency=3.5e6 +amplitude=0}
    lassign [model::read_record $record] times pads outs
    set values [model::read_parameters $parameters]
    set gain [expr {121.2 / (1 + 121.2 * 0.0909091)}]
    near [lindex $outs end] [expr {0.4967 - 0.0001 * $gain}] 1e-9
} -result 1

test model-repeats {two noise records with the fixed seed are equal} -body {
    set parameters [file join $cases model_params.txt]
    foreach name {first second} {
        model::simulate $vvp $parameters [file join $scratch $name.txt] {+mode=noise +steps=2000}
    }
    string equal [model::read_record [file join $scratch first.txt]] [model::read_record [file join $scratch second.txt]]
} -result 1

test model-missing {the model stops on a parameter file without cin_f} -body {
    model::simulate $vvp [file join $cases model_params_missing.txt] [file join $scratch missing.txt] \
        {+mode=tone +steps=100 +frequency=3.5e6 +amplitude=0.005}
} -returnCodes error -match glob -result {*parameters missing*}

test model-garbled {the model stops on a garbled parameter file} -body {
    model::simulate $vvp [file join $cases model_params_garbled.txt] [file join $scratch garbled.txt] \
        {+mode=tone +steps=100 +frequency=3.5e6 +amplitude=0.005}
} -returnCodes error -match glob -result {*unreadable line*}

# a pad record as ngspice writes it: time and v(pad) columns
proc pad_file {path step count body} {
    set channel [open $path w]
    puts $channel "time v(pad)"
    for {set index 0} {$index < $count} {incr index} {
        set t [expr {$index * $step}]
        puts $channel "$t [apply [list t $body] $t]"
    }
    close $channel
    return $path
}

test echo-shape-known {a pad at 0.1 V with 1 mV more from 9 us gives 0 before 4.5 us, 0 on the quiet stretch and 1 mV after} -body {
    set path [pad_file [file join $scratch pad.txt] 2e-9 5500 {expr {$t >= 9e-6 ? 0.101 : 0.1}}]
    set shape [model::echo_shape $path 3e-6]
    list [llength $shape] [lindex $shape 100] [format %.4f [expr {1e3 * [lindex $shape 1000]}]] \
        [format %.4f [expr {1e3 * [lindex $shape 3000]}]]
} -result {4000 0.0 0.0000 1.0000}

test echo-shape-step {a record written every 1 ns, not on the model's 2 ns step, fails} -body {
    model::echo_shape [pad_file [file join $scratch fine.txt] 1e-9 11000 {expr {0.1}}] 3e-6
} -returnCodes error -match glob -result {*not on the model's step*}

test echo-shape-empty {a record with one sample fails} -body {
    model::echo_shape [pad_file [file join $scratch one.txt] 2e-9 1 {expr {0.1}}] 3e-6
} -returnCodes error -match glob -result {*1 samples*}

test deck-includes {a run deck includes the corner's header, its netlist, then the plain deck} -body {
    set ::env(SIGNOFF_HEADER) /corner/header.spice
    set ::env(SIGNOFF_NETLIST) /corner/netlist.spice
    set name [model::deck $scratch model_loop]
    set channel [open [file join $scratch $name]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list $name [lrange $lines 1 end]
} -result [list model_loop.sp [list {.include /corner/header.spice} {.include /corner/netlist.spice} \
    ".include [file join $root benches model_loop.sp]" .end]]

test deck-no-header {a run deck without SIGNOFF_HEADER fails} -body {
    unset -nocomplain ::env(SIGNOFF_HEADER)
    model::deck $scratch model_loop
} -returnCodes error -match glob -result {*SIGNOFF_HEADER is not set*}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
puts "model: $passed passed, $failed failed"
file delete -force $scratch
cleanupTests
exit [expr {$failed > 0}]
