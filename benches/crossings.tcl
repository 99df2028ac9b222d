# make crossings and make mismatch: signoff sim runs whose own tables are
# written to doc/ with each run named
# usage: tclsh benches/crossings.tcl crossings|mismatch [signoff sim arguments]
# arguments after the set replace its runs with one run of those, written under build/

package require csv

namespace eval crossings {
    # JOBS sets the cores of each run, two by default to leave the machine usable
    variable cores [expr {[info exists ::env(JOBS)] && [string is integer -strict $::env(JOBS)] ? $::env(JOBS) : 2}]
    variable signoff signoff

    # set, configuration, document, then each run's name and arguments
    variable sets {
        crossings signoff/extended/crossings.toml doc/crossings.rst {
            benches {channel pulse startup noise ac loop psrr biasgen hd3 gatehold model trim --samples 0}
            comparator {comparator --samples 20 --corner
                ss_cold_high_4v5,ss_hot_high_4v5,ff_hot_1v62_4v5,ff_cold_low_4v5,sf_4v5,fs_4v5}
        }
        mismatch signoff/extended/mismatch.toml doc/mismatch.rst {
            trim_tt {trim --corner tt --samples 50}
            trim_ss_cold {trim --corner ss_cold --samples 20}
            trim_ff_hot {trim --corner ff_hot --samples 10}
            trim_ff_cold {trim --corner ff_cold --samples 10}
            comparator_tt {comparator --corner tt --samples 100}
        }
    }

    variable introductions {
        crossings {The five corners of signoff/clampreceiver.toml pair slow silicon with the low supply and fast
            silicon with the high one. signoff/extended/crossings.toml includes that configuration and adds the
            crossings that those corners leave out, each at vdd5 of 4.5 V (suffix 4v5) and 5.5 V (5v5): ss at
            1.62 V with high-resistance poly at 0 C (ss_cold_high) and 85 C (ss_hot_high), ff at 1.62 V and 85 C
            with low poly (ff_hot_1v62), ff at 1.98 V and 0 C with low poly (ff_cold_low), and sf and fs at 1.8 V
            and 27 C with typical poly. The first run simulates every bench that has a corner, with no mismatch,
            so each row is judged at its own corners, the five and the twelve crossings, and rows limited to tt
            stay at tt. The trim bench runs at one crossing of each process and poly (row
            offset_trimmed_crossings), because it trims at 1.8 V and 27 C and re-measures at the supply and
            temperature ends itself. The second run samples the comparator at each crossing. The logic and flow
            benches have no corner and are left out.}
        mismatch {signoff/extended/mismatch.toml includes signoff/clampreceiver.toml and adds rows for the trim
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
    if {![file readable $path]} {
        error "no table $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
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
    append text [paragraph "This page is generated by ``make $name``\
        (benches/crossings.tcl) [source_line], and the next run overwrites it. $introduction"]
    append text [paragraph "Each table is signoff's own spec/table.md of the run above it. The worst value\
        is the one of least margin, and its place names the corner, the sample or the parameters. Runs\
        on the schematic simulate lna_core from its extracted layout (capacitance only) and the other\
        blocks from their schematic netlists."]
    foreach {name command status table} $results {
        set heading "Run $name"
        append text "$heading\n[string repeat - [string length $heading]]\n\n"
        append text "::\n\n    [join $command]\n\n"
        if {$status == 0} {
            append text [paragraph "signoff sim ended with exit status 0: every binding row is met."]
        } else {
            append text [paragraph "signoff sim ended with exit status $status: a row is missed or a run failed."]
        }
        if {$table eq {}} {
            append text [paragraph "The run left no table."]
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

# configuration reading, margins, logs and tables, which doc/datasheet.tcl and
# benches/model.tcl use

proc crossings::strip_comment {line} {
    set quote {}
    set escaped 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$escaped} {
            set escaped 0
        } elseif {$quote eq "\"" && $char eq "\\"} {
            set escaped 1
        } elseif {$quote ne {}} {
            if {$char eq $quote} {
                set quote {}
            }
        } elseif {$char eq "\"" || $char eq "'"} {
            set quote $char
        } elseif {$char eq "#"} {
            return [string range $line 0 [expr {$index - 1}]]
        }
    }
    return $line
}

# open brackets and braces less closed ones, outside strings
proc crossings::depth {text} {
    regsub -all {"(\\.|[^"\\])*"|'[^']*'} $text {} bare
    return [expr {[regexp -all {[\[\{]} $bare] - [regexp -all {[\]\}]} $bare]}]
}

proc crossings::skip_space {text positionName} {
    upvar 1 $positionName position
    while {$position < [string length $text] && [string is space [string index $text $position]]} {
        incr position
    }
}

proc crossings::parse_next {text positionName} {
    upvar 1 $positionName position
    skip_space $text position
    set rest [string range $text $position end]
    set char [string index $rest 0]
    if {$char eq "\""} {
        if {![regexp {^"((?:\\.|[^"\\])*)"} $rest whole body]} {
            error "unterminated string in '$text'"
        }
        incr position [string length $whole]
        if {[regexp {\\[^"\\nt]} $body]} {
            error "unread escape in '$text'"
        }
        return [string map {\\\" \" \\\\ \\ \\n \n \\t \t} $body]
    }
    if {$char eq "'"} {
        if {![regexp {^'([^']*)'} $rest whole body]} {
            error "unterminated string in '$text'"
        }
        incr position [string length $whole]
        return $body
    }
    if {$char eq "\["} {
        incr position
        set items {}
        while 1 {
            skip_space $text position
            if {[string index $text $position] eq "\]"} {
                incr position
                return $items
            }
            lappend items [parse_next $text position]
            skip_space $text position
            set separator [string index $text $position]
            incr position
            if {$separator eq "\]"} {
                return $items
            }
            if {$separator ne ","} {
                error "array in '$text' is not closed"
            }
        }
    }
    if {$char eq "\{"} {
        incr position
        set table [dict create]
        while 1 {
            skip_space $text position
            if {[string index $text $position] eq "\}"} {
                incr position
                return $table
            }
            if {![regexp {^([A-Za-z_][\w-]*)\s*=} [string range $text $position end] whole key]} {
                error "inline table in '$text' has no key"
            }
            incr position [string length $whole]
            dict set table $key [parse_next $text position]
            skip_space $text position
            set separator [string index $text $position]
            incr position
            if {$separator eq "\}"} {
                return $table
            }
            if {$separator ne ","} {
                error "inline table in '$text' is not closed"
            }
        }
    }
    if {[regexp {^(true|false)\M} $rest whole]} {
        incr position [string length $whole]
        return [expr {$whole eq "true"}]
    }
    if {[regexp {^[-+]?(\d[\d_]*)(\.\d[\d_]*)?([eE][-+]?\d+)?} $rest whole] && $whole ne {}} {
        incr position [string length $whole]
        return [string map {_ {}} $whole]
    }
    error "no value at '[string range $rest 0 20]' in '$text'"
}

proc crossings::parse_value {text} {
    set position 0
    set value [parse_next $text position]
    skip_space $text position
    if {$position < [string length $text]} {
        error "'[string range $text $position end]' follows the value in '$text'"
    }
    return $value
}

# sections as dicts: header, array (0 or 1), keys (key to parsed value),
# raw (key to value text) and lines (the section as written)
proc crossings::read_toml {path} {
    if {![file readable $path]} {
        error "no configuration $path"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel

    set sections [list [dict create header {} array 0 keys {} raw {} lines {}]]
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set number [expr {$index + 1}]
        set line [lindex $lines $index]
        set bare [string trim [strip_comment $line]]
        set text [list $line]

        # a value that opens a bracket runs on until it closes
        while {[depth $bare] > 0} {
            incr index
            if {$index >= $count} {
                error "$path, line $number: the value never closes"
            }
            set line [lindex $lines $index]
            append bare " " [string trim [strip_comment $line]]
            lappend text $line
        }

        set current [lindex $sections end]
        if {$bare eq {}} {
            dict lappend current lines {*}$text
            lset sections end $current
        } elseif {[regexp {^\[\[\s*([\w.-]+)\s*\]\]$} $bare -> header]} {
            lappend sections [dict create header $header array 1 keys {} raw {} lines $text]
        } elseif {[regexp {^\[\s*([\w.-]+)\s*\]$} $bare -> header]} {
            lappend sections [dict create header $header array 0 keys {} raw {} lines $text]
        } elseif {[regexp {^([A-Za-z_][\w-]*)\s*=\s*(.+)$} $bare -> key value]} {
            if {[dict exists $current keys $key]} {
                error "$path, line $number: $key is given twice"
            }
            if {[catch {parse_value $value} parsed]} {
                error "$path, line $number: $parsed"
            }
            dict set current keys $key $parsed
            dict set current raw $key $value
            dict lappend current lines {*}$text
            lset sections end $current
        } else {
            error "$path, line $number: '$bare' is no toml that this script reads"
        }
    }
    return $sections
}

proc crossings::sections_named {sections header} {
    set found {}
    foreach section $sections {
        if {[dict get $section header] eq $header} {
            lappend found $section
        }
    }
    return $found
}

proc crossings::key {section name {default {}}} {
    if {[dict exists $section keys $name]} {
        return [dict get $section keys $name]
    }
    return $default
}

# the configuration and the files that it includes, first file first
proc crossings::read_configuration {path} {
    set sections [read_toml $path]
    set files [list $path $sections]
    set include [key [lindex $sections 0] include]
    foreach included $include {
        lappend files $included [read_toml $included]
    }
    return $files
}

proc crossings::spec_rows {files} {
    set rows {}
    set names {}
    foreach {path sections} $files {
        foreach section [sections_named $sections spec] {
            set name [key $section name]
            set figure [key $section figure]
            if {$name eq {}} {
                error "$path: a \[\[spec\]\] row has no name"
            }
            if {$name in $names} {
                error "$path: row $name is given twice"
            }
            lappend names $name
            if {![regexp {^(\w+)\.(\w+)$} $figure -> bench quantity]} {
                error "$path: row $name has figure '$figure', not BENCH.NAME"
            }
            set row [dict create name $name figure $figure bench $bench quantity $quantity \
                unit [key $section unit] stretch [key $section stretch 0] \
                samples [key $section samples 0] statistic [key $section statistic worst] \
                at [expr {[dict exists $section raw at] ? [dict get $section raw at] : {}}] \
                typical_only [expr {[key $section corners] eq {tt}}]]
            foreach bound {min max} {
                set value [key $section $bound]
                if {$value ne {} && ![string is double -strict $value]} {
                    error "$path: row $name has $bound '$value'"
                }
                dict set row $bound $value
            }
            if {[dict get $row min] eq {} && [dict get $row max] eq {}} {
                if {![dict get $row stretch]} {
                    error "$path: row $name has neither min nor max"
                }
                continue
            }
            lappend rows $row
        }
    }
    return $rows
}

# distance to the nearer limit: {margin share|unit bound}, the share of a
# limit's magnitude, or plain units where that limit is 0; a row with a window
# (echo gain in dB) takes its share of the window's width, because a share of
# 19 dB would be half the window
proc crossings::margin {row value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "row [dict get $row name]: '$value' is no number"
    }
    set sides {}
    if {[dict get $row min] ne {}} {
        lappend sides min [expr {double($value) - [dict get $row min]}]
    }
    if {[dict get $row max] ne {}} {
        lappend sides max [expr {[dict get $row max] - double($value)}]
    }
    if {$sides eq {}} {
        error "row [dict get $row name] has no limit"
    }
    set bound {}
    foreach {side distance} $sides {
        if {$bound eq {} || $distance < $nearest} {
            set bound $side
            set nearest $distance
        }
    }
    set limit [dict get $row $bound]
    if {[dict get $row min] ne {} && [dict get $row max] ne {}} {
        set width [expr {double([dict get $row max]) - [dict get $row min]}]
        if {$width <= 0} {
            error "row [dict get $row name] has an empty window"
        }
        return [list [expr {$nearest / $width}] share $bound]
    }
    if {$limit == 0} {
        return [list $nearest unit $bound]
    }
    return [list [expr {$nearest / abs($limit)}] share $bound]
}

# values.csv of a signoff run: {row {where value ...} ...}; also returns the netlists named
proc crossings::read_values {path} {
    if {![file readable $path]} {
        error "no values file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with the header of a values file"
    }
    set values [dict create]
    set netlists {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path, line $number: [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$path, line $number: '$value' is no number"
        }
        if {$row eq {} || $where eq {}} {
            error "$path, line $number: no row or no place"
        }
        dict lappend values $row $where $value
        if {$netlist ni $netlists} {
            lappend netlists $netlist
        }
    }
    return [list $values $netlists]
}

# 'name = number' lines of a log, as signoff reads them: {name {values}}
proc crossings::log_figures {text} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} {
            dict lappend found [string tolower $name] $value
        }
    }
    return $found
}

# one number of a sample's figures; a failed measure or a missing line fails
proc crossings::sample_value {figures name} {
    if {![dict exists $figures $name]} {
        error "no line '$name = number'"
    }
    foreach value [dict get $figures $name] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$name is '$value'"
        }
    }
    return [lindex [dict get $figures $name] end]
}

# simple rst table from a header row and rows of cells
proc crossings::rst_table {header rows} {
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

proc crossings::paragraph {text} {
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

if {[info script] eq $::argv0} {
    if {[catch {crossings::main $argv} message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}
