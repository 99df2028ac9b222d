# make crossings and make mismatch: signoff sim runs whose own tables are
# written to doc/ with each run named
# usage: tclsh benches/crossings.tcl crossings|mismatch [signoff sim arguments]
# arguments after the set replace its runs with one run of those, written under build/

package require csv
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval crossings {
    # JOBS sets the cores of each run, two by default to leave the machine usable
    variable cores [expr {[info exists ::env(JOBS)] && [string is integer -strict $::env(JOBS)] ? $::env(JOBS) : 2}]
    variable signoff signoff

    # set, configuration, document, then each run's name and arguments
    variable sets {
        crossings benches/crossings.toml doc/crossings.rst {
            benches {channel pulse startup noise ac loop psrr biasgen hd3 gatehold standby wake interlock
                supplyloss model trim --samples 0}
            comparator {comparator --samples 20 --corner
                ss_cold_high_4v5,ss_hot_high_4v5,ff_hot_1v62_5v5,ff_cold_low_5v5,sf_4v5,fs_5v5}
        }
        mismatch benches/mismatch.toml doc/mismatch.rst {
            trim_tt {trim --corner tt --samples 50}
            trim_ss_cold {trim --corner ss_cold --samples 20}
            trim_ff_hot {trim --corner ff_hot --samples 10}
            trim_ff_cold {trim --corner ff_cold --samples 10}
            comparator_tt {comparator --corner tt --samples 100}
        }
    }

    variable introductions {
        crossings {The five corners of signoff/clampreceiver.toml pair slow silicon with the low supply and fast
            silicon with the high one. benches/crossings.toml includes that configuration and adds the
            crossings that those corners leave out: ss at 1.62 V with high-resistance poly at 0 C (ss_cold_high)
            and 85 C (ss_hot_high), ff at 1.62 V and 85 C with low poly (ff_hot_1v62), ff at 1.98 V and 0 C with
            low poly (ff_cold_low), and sf and fs at 1.8 V and 27 C with typical poly. vdd5 is 4.5 V (suffix 4v5)
            with slow and sf silicon and 5.5 V (5v5) with fast and fs, and every row whose conditions name vdd5
            (the pulse, early-receive, interlock and wake rows) runs at both ends as in CI. The first run simulates every bench that has a corner, with no mismatch,
            so each row is judged at its own corners, the five corners and the six crossings, and rows limited to tt
            stay at tt. The trim bench runs at one crossing of each process and poly (row
            offset_trimmed_crossings), because it trims at 1.8 V and 27 C and re-measures at the supply and
            temperature ends itself. The second run samples the comparator at each crossing. The logic and flow
            benches have no corner and are left out.}
        mismatch {benches/mismatch.toml includes signoff/clampreceiver.toml and adds rows for the trim
            bench. Each trim run samples mismatch at one corner, and also runs offset_trimmed_swept without
            mismatch, where an input offset is injected at the pad and swept from 0 to 1.05 mV in steps of
            0.15 mV, more than one DAC step, so its worst value bounds the trim residual at that corner whatever
            offset the seeds draw. The rows offset_untrimmed, dac_reach_down and dac_reach_up are printed and not
            judged, and the trim DAC must reach 10 mV each way from code 16. The last run samples the comparator
            at tt.}
    }
}

proc crossings::set_entry {name} {
    variable sets
    foreach {set config document runs} $sets {
        if {$set eq $name} {
            return [list $config $document $runs]
        }
    }
    error "no set '$name'; there are crossings and mismatch"
}

# one signoff sim, its output passed on and kept in the run folder; returns its exit status
proc crossings::simulate {config arguments folder} {
    variable signoff
    variable cores
    file mkdir $folder
    set command [list {*}$signoff sim $config {*}$arguments -j $cores --out $folder]
    puts "[join $command]"
    set log [open [file join [file dirname $folder] [file tail $folder].log] w]
    set pipe [open |[list {*}$command 2>@1] r]
    while {[gets $pipe line] >= 0} {
        puts $line
        puts $log $line
    }
    close $log
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "signoff sim did not run: $message"
        }
        return [lindex $code 2]
    }
    return 0
}

# spec/table.md of a run: its header, then one list of cells a row
proc crossings::read_table {path} {
    set lines [measure::read_lines $path "table"]
    set header [table_cells [lindex $lines 0]]
    if {$header ne {Row Limit Worst Unit Where Least Greatest Status}} {
        error "$path has the header '[lindex $lines 0]'"
    }
    if {![regexp {^(\|---)+\|$} [lindex $lines 1]]} {
        error "$path has no rule under its header"
    }
    set rows {}
    foreach line [lrange $lines 2 end] {
        set cells [table_cells $line]
        if {[llength $cells] != [llength $header]} {
            error "$path: '$line' does not have [llength $header] cells"
        }
        lappend rows $cells
    }
    if {$rows eq {}} {
        error "$path has no rows"
    }
    return [list $header $rows]
}

# cells of one markdown row, where \| is a bar within a cell
proc crossings::table_cells {line} {
    if {![regexp {^\|(.*)\|$} [string trim $line] -> inner]} {
        error "'$line' is no table row"
    }
    set cells {}
    foreach cell [split [string map {\\| \x01} $inner] |] {
        lappend cells [string trim [string map {\x01 |} $cell]]
    }
    return $cells
}

proc crossings::list_table {header rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row [linsert $rows 0 $header] {
        set marker "   * -"
        foreach cell $row {
            if {$cell eq {}} {
                set cell none
            }
            set cell [string map {\\ \\\\ * \\* ` \\` | \\|} $cell]
            append text "$marker $cell\n"
            set marker "     -"
        }
    }
    return "$text\n"
}

proc crossings::source_line {} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        return "outside a git checkout"
    }
    if {[catch {exec git status --porcelain --untracked-files=no} changes] || $changes ne {}} {
        return "from commit $commit with uncommitted changes in the working tree"
    }
    return "from commit $commit"
}

proc crossings::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.new $path
}

# {name command status table} of each run
proc crossings::document {name title introduction results} {
    set text "$title\n[string repeat = [string length $title]]\n\n"
    append text [measure::paragraph "This page is generated by ``make $name``\
        (benches/crossings.tcl) [source_line], and the next run overwrites it. $introduction"]
    append text [measure::paragraph "Each table is signoff's own spec/table.md of the run above it. The worst value\
        is the one of least margin, and its place names the corner, the sample or the parameters. Runs\
        on the schematic simulate lna_core from its extracted layout (capacitance only) and the other\
        blocks from their schematic netlists."]
    foreach {name command status table} $results {
        set heading "Run $name"
        append text "$heading\n[string repeat - [string length $heading]]\n\n"
        append text "::\n\n    [join $command]\n\n"
        if {$status == 0} {
            append text [measure::paragraph "signoff sim ended with exit status 0: every binding row is met."]
        } else {
            append text [measure::paragraph "signoff sim ended with exit status $status: a row is missed or a run failed."]
        }
        if {$table eq {}} {
            append text [measure::paragraph "The run left no table."]
        } else {
            append text [list_table {*}$table]
        }
    }
    return $text
}

proc crossings::main {arguments} {
    variable signoff
    variable cores
    variable introductions
    if {[llength $arguments] == 0} {
        error "usage: tclsh benches/crossings.tcl crossings|mismatch \[signoff sim arguments\]"
    }
    set name [lindex $arguments 0]
    lassign [set_entry $name] config document runs
    set output [file join build $name]
    if {[llength $arguments] > 1} {
        set runs [list one [lrange $arguments 1 end]]
        set document [file join $output $name.rst]
    }
    file delete -force $output

    set results {}
    set failed 0
    foreach {run arguments} $runs {
        set folder [file join $output $run]
        set status [simulate $config $arguments $folder]
        set command [list {*}$signoff sim $config {*}$arguments -j $cores]
        if {[catch {read_table [file join $folder spec table.md]} table]} {
            puts stderr "crossings: $run: $table"
            set table {}
            set status [expr {$status ? $status : 1}]
        }
        if {$status != 0} {
            incr failed
        }
        lappend results $run $command $status $table
    }

    set title [dict get {crossings {Crossings of the specification's ranges} mismatch {Mismatch of the trim and the comparator}} $name]
    set introduction [string trim [regsub -all {\s+} [dict get $introductions $name] { }]]
    write_file $document [document $name $title $introduction $results]
    puts "table written to $document"
    if {$failed > 0} {
        error "$failed of [expr {[llength $results] / 4}] runs failed"
    }
}

if {[info script] eq $::argv0} {
    if {[catch {crossings::main $argv} message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}
