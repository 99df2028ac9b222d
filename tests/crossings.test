package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches crossings.tcl]
set cases [file join $root tests cases]
cd $root

proc row {args} {
    return [dict merge {name test figure bench.figure bench bench quantity figure unit mV stretch 0
        samples 0 statistic worst at {} min {} max {}} $args]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc margin_of {row value} {
    lassign [crossings::margin $row $value] margin kind bound
    return [list [near $margin [lindex $row end] 0] $kind $bound]
}

# margins against known answers, as the datasheet takes them

test max-inside {1.8 under a max of 2.0 is a margin of 10 %} -body {
    lassign [crossings::margin [row max 2.0] 1.8] margin kind bound
    list [near $margin 0.10 1e-12] $kind $bound
} -result {1 share max}

test max-outside {2.2 over a max of 2.0 is -10 %} -body {
    set margin [crossings::margin [row max 2.0] 2.2]
    near [lindex $margin 0] -0.10 1e-12
} -result 1

test min-inside {7.7 over a min of 7 is +10 %} -body {
    set margin [crossings::margin [row min 7] 7.7]
    list [near [lindex $margin 0] 0.10 1e-12] [lindex $margin 2]
} -result {1 min}

test min-outside {6.3 under a min of 7 is -10 %} -body {
    set margin [crossings::margin [row min 7] 6.3]
    near [lindex $margin 0] -0.10 1e-12
} -result 1

test half-way {1.0 against a max of 2.0 is 50 %, not 100 % or 200 %} -body {
    near [lindex [crossings::margin [row max 2.0] 1.0] 0] 0.5 1e-12
} -result 1

test negative-limit {-44 dBc against a max of -40 is 10 %, and -0.27 V against a min of -0.3 is 10 %} -body {
    list [near [lindex [crossings::margin [row max -40] -44] 0] 0.10 1e-12] \
        [near [lindex [crossings::margin [row min -0.3] -0.27] 0] 0.10 1e-12] \
        [near [lindex [crossings::margin [row max -40] -36] 0] -0.10 1e-12]
} -result {1 1 1}

test zero-limit {a limit of 0 gives the margin in the figure's unit} -body {
    set inside [crossings::margin [row max 0] -0.5]
    set outside [crossings::margin [row min 0] -0.25]
    list [near [lindex $inside 0] 0.5 1e-12] [lindex $inside 1] \
        [near [lindex $outside 0] -0.25 1e-12] [lindex $outside 1]
} -result {1 unit 1 unit}

test nearer-min {19.38 between 19 and 21 is 19 % of the window from the min} -body {
    lassign [crossings::margin [row min 19 max 21] 19.38] margin kind bound
    list [near $margin 0.19 1e-12] $bound
} -result {1 min}

test nearer-max {20.79 between 19 and 21 is 10.5 % of the window from the max} -body {
    lassign [crossings::margin [row min 19 max 21] 20.79] margin kind bound
    list [near $margin 0.105 1e-12] $bound
} -result {1 max}

test window-outside {18.8 below a window of 19 to 21 is outside by 10 % of it} -body {
    set margin [crossings::margin [row min 19 max 21] 18.8]
    list [near [lindex $margin 0] -0.10 1e-12] [lindex $margin 2]
} -result {1 min}

test window-empty {a window whose max is below its min fails} -body {
    crossings::margin [row min 21 max 19] 20
} -returnCodes error -match glob -result {*empty window*}

# reading signoff's output

test values-known {values.csv gives each row's places and values, quoted places too} -body {
    lassign [crossings::read_values [file join $cases crossings_values.csv]] values netlists
    list [dict get $values bandwidth] [dict get $values comparator_offset] $netlists
} -result {{{sf vdd5=4.5} 14.0353 {sf vdd5=5.5} 14.0352} {{sf, sigma of 20 samples} 2.07} schematic}

test values-missing {a missing values file fails} -body {
    crossings::read_values [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {*no values file*}

test values-header {a file with another header fails} -body {
    crossings::read_values [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*header*}

test values-nan {a value of nan fails} -body {
    crossings::read_values [file join $cases crossings_values_nan.csv]
} -returnCodes error -match glob -result {*no number*}

test values-ragged {a line of four fields fails} -body {
    crossings::read_values [file join $cases crossings_values_ragged.csv]
} -returnCodes error -match glob -result {*4 fields*}

test log-known {a sample's log gives its figures, a measure's extra words and the TEMP line aside} -body {
    set channel [open [file join $cases crossings_sample.log]]
    set figures [crossings::log_figures [read $channel]]
    close $channel
    list [crossings::sample_value $figures offset_mv] [crossings::sample_value $figures decision] [dict exists $figures temp]
} -result {-0.794678 3.967537e-09 0}

test log-missing {a figure that the sample did not print fails} -body {
    crossings::sample_value [crossings::log_figures "offset_mv = 1.0\n"] dac_span_low_mv
} -returnCodes error -match glob -result {*no line 'dac_span_low_mv = number'*}

test log-nan {a failed measure fails} -body {
    set channel [open [file join $cases crossings_sample_nan.log]]
    set figures [crossings::log_figures [read $channel]]
    close $channel
    crossings::sample_value $figures offset_mv
} -returnCodes error -match glob -result {*offset_mv is 'nan'*}

test margin-garbled {a figure that is no number fails} -body {
    crossings::margin [row max 2.0] nan
} -returnCodes error -match glob -result {*no number*}

# configurations

test rows-known {rows of both files with their limits; model_gain is kept, the stretch row without a limit is not} -body {
    set rows [crossings::spec_rows [crossings::read_configuration [file join $cases crossings_main.toml]]]
    lmap row $rows {list [dict get $row name] [dict get $row min] [dict get $row max] [dict get $row statistic]}
} -result {{systematic_offset {} 3.5 worst} {bandwidth 7 {} worst} {offset_trimmed {} 2.0 worst} {recovery {} 10 worst} {comparator_offset {} 5 sigma} {model_gain {} 0.5 worst} {noise_stretch {} 8 worst}}

test toml-values {strings keep a #, arrays run over lines, inline tables nest} -body {
    set files [crossings::read_configuration [file join $cases crossings_main.toml]]
    set limits [lindex $files 3]
    set bench [lindex [crossings::sections_named [lindex $files 1] bench] 2]
    list [crossings::key [lindex [crossings::sections_named $limits spec] 0] about] [crossings::key $bench cell] \
        [crossings::key [lindex [crossings::sections_named $limits spec] 2] at]
} -result {{a # in a string is no comment} {lna_core comparator} {vdd5 {4.5 5.5} rx_delay_ns {100 300}}}

test toml-garbled {a value that is no toml fails} -body {
    crossings::read_toml [file join $cases crossings_garbled.toml]
} -returnCodes error -match glob -result {*line 6*no value*}

test toml-open {an inline table that never closes fails} -body {
    crossings::read_toml [file join $cases crossings_open.toml]
} -returnCodes error -match glob -result {*never closes*}

test toml-missing {a missing configuration fails} -body {
    crossings::read_toml [file join $cases no_such.toml]
} -returnCodes error -match glob -result {*no configuration*}

test rows-no-limit {a binding row with neither min nor max fails} -body {
    crossings::spec_rows [list x [crossings::read_toml [file join $cases crossings_nolimit.toml]]]
} -returnCodes error -match glob -result {*neither min nor max*}

# the runner's reading of signoff's table

test table-known {each row of signoff's table.md is read in order, with a bar inside a cell and empty cells} -body {
    lassign [crossings::read_table [file join $cases crossings_table.md]] header rows
    list [llength $header] [llength $rows] [lindex $rows 0 2] [lindex $rows 1 0] [lindex $rows 2 2] [lindex $rows 2 7]
} -result {8 3 16.93 {out | out_ref at code 16} {} {not measured (stretch)}}

test table-missing {a run that left no table fails} -body {
    crossings::read_table [file join $cases no_such.md]
} -returnCodes error -match glob -result {*no table*}

test table-header {a table with other columns fails} -body {
    crossings::read_table [file join $cases crossings_table_header.md]
} -returnCodes error -match glob -result {*has the header*}

test table-ragged {a row with a cell missing fails} -body {
    crossings::read_table [file join $cases crossings_table_ragged.md]
} -returnCodes error -match glob -result {*does not have 8 cells*}

test table-empty {a table with no rows fails} -body {
    crossings::read_table [file join $cases crossings_table_empty.md]
} -returnCodes error -match glob -result {*no rows*}

test list-table {the rst list-table keeps each cell, writes none for an empty one and escapes a bar} -body {
    crossings::list_table {Row Worst} {{{a | b} 0.4206} {c {}}}
} -result ".. list-table::
   :header-rows: 1

   * - Row
     - Worst
   * - a \\| b
     - 0.4206
   * - c
     - none

"

test set-unknown {a set other than crossings and mismatch fails} -body {
    crossings::set_entry corners
} -returnCodes error -match glob -result {*no set 'corners'*}

# the runner against a stand-in for signoff, in a scratch folder

proc stub_run {status table arguments} {
    set folder [file join [tcltest::temporaryDirectory] crossings.[pid]]
    file delete -force $folder
    file mkdir $folder
    set ::env(STUB_STATUS) $status
    set ::env(STUB_TABLE) $table
    set crossings::signoff [list tclsh [file join $::cases crossings_signoff.tcl]]
    set here [pwd]
    cd $folder
    set failed [catch {crossings::main $arguments} message]
    set document {}
    foreach path [glob -nocomplain build/*/*.rst doc/*.rst] {
        set channel [open $path]
        set document [read $channel]
        close $channel
    }
    set given {}
    foreach path [glob -nocomplain build/*/*/arguments.txt] {
        set channel [open $path]
        lappend given [string trim [read $channel]]
        close $channel
    }
    cd $here
    file delete -force $folder
    return [list $failed $message $document $given]
}

test run-met {a run with exit status 0 writes its table and passes} -body {
    lassign [stub_run 0 [file join $cases crossings_table.md] {crossings ac --corner sf_4v5 --samples 0}] \
        failed message document given
    list $failed [string match "*exit status 0*16.93*" $document] $given
} -output {*} -match glob -result {0 1 {{sim signoff/extended/crossings.toml ac --corner sf_4v5 --samples 0 -j * --out build/crossings/one}}}

test run-missed {a run with exit status 1 is written and fails the whole} -body {
    lassign [stub_run 1 [file join $cases crossings_table.md] {mismatch comparator --corner tt --samples 5}] \
        failed message document
    list $failed $message [string match "*exit status 1*16.93*" $document]
} -output {*} -match glob -result {1 {1 of 1 runs failed} 1}

test run-no-table {a run that exits 0 but leaves no table fails} -body {
    lassign [stub_run 0 {} {crossings ac --corner sf_4v5 --samples 0}] failed message document
    list $failed $message [string match "*left no table*" $document]
} -output {*} -match glob -result {1 {1 of 1 runs failed} 1}

test run-every {with no arguments every run of the set goes, and the table goes to doc/} -body {
    lassign [stub_run 0 [file join $cases crossings_table.md] {mismatch}] failed message document given
    list $failed [llength $given] [regexp -all {Run trim_} $document]
} -output {*} -match glob -result {0 5 4}

# sourcing defines the procedures and runs nothing

test source-quiet {the script does not run when sourced} -body {
    set script [format {
        source {%s}
        puts [llength [info procs ::crossings::*]]
    } [file join $root benches crossings.tcl]]
    string trim [exec tclsh << $script 2>@1]
} -match regexp -result {^[1-9][0-9]*$}

# tables

test table-cells-verbatim {numbers in a table keep the text they were given, and an empty cell reads none} -body {
    crossings::rst_table {name value} {{gain 0.000} {pole 1.386e+06} {span 31.60} {open {}}}
} -result "====  =========
name  value
====  =========
gain  0.000
pole  1.386e+06
span  31.60
open  none
====  ========="

test table-none-width {a column of empty cells is as wide as none} -body {
    crossings::rst_table {a b} {{x {}}}
} -result "=  ====
a  b
=  ====
x  none
=  ===="

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
puts "crossings: $passed passed, $failed failed"
cleanupTests
exit [expr {$failed > 0}]
