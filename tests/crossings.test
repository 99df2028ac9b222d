package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches crossings.tcl]
set cases [file join $root tests cases]
cd $root

# reading signoff's output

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
} -output {*} -match glob -result {0 1 {{sim benches/crossings.toml ac --corner sf_4v5 --samples 0 -j * --out build/crossings/one}}}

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

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
puts "crossings: $passed passed, $failed failed"
cleanupTests
exit [expr {$failed > 0}]
