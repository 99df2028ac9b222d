# plots and the table of electrical characteristics for doc/datasheet.rst
# usage: tclsh doc/datasheet.tcl plots TRIM_VALUES [RUN]
#        tclsh doc/datasheet.tcl table VALUES [RUN]
# RUN names the signoff run that wrote the values file; without it the file's
# path and the commit checked out now are given

package require csv
package require json

set datasheet_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $datasheet_root benches measure.tcl]

namespace eval datasheet {
    variable config signoff/clampreceiver.toml
    variable plot_config build/datasheet/plots.toml
    variable work build/datasheet
    variable table doc/characteristics.rst
    variable open_table doc/open_items.rst
    variable pending signoff/pending
    variable gain_corners {tt ss_hot ff_cold}
    variable own_sources {
        model model
        logic {trim_sar RTL in Icarus}
        flow {trim_sar layout from the OpenROAD flow}
    }
    variable cores 2
    variable boltzmann 1.380649e-23
}

# a configuration file as a dict, read by python's own toml reader
proc datasheet::read_toml {path} {
    if {![file readable $path]} {
        error "no configuration $path"
    }
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
    if {[catch {exec python3 -c $script $path 2>@1} text]} {
        if {![regexp {\w+Error: ([^\n]*)} $text -> reason]} {
            set reason [lindex [split [string trim $text] \n] end]
        }
        error "$path is no toml that python reads: $reason"
    }
    return [json::json2dict $text]
}

# the configuration and the files that it includes, first file first: {path dict ...}
proc datasheet::read_configuration {path} {
    set top [read_toml $path]
    set files [list $path $top]
    if {[dict exists $top include]} {
        foreach included [dict get $top include] {
            lappend files $included [read_toml $included]
        }
    }
    return $files
}

# the entries of one table array ([[spec]], [[bench]], [[corner]]) of a file
proc datasheet::entries {document name} {
    if {[dict exists $document $name]} {
        return [dict get $document $name]
    }
    return {}
}

proc datasheet::key {entry name {default {}}} {
    if {[dict exists $entry $name]} {
        return [dict get $entry $name]
    }
    return $default
}

proc datasheet::spec_rows {files} {
    set rows {}
    set names {}
    foreach {path document} $files {
        foreach section [entries $document spec] {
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
                unit [key $section unit] stretch [string is true -strict [key $section stretch false]] \
                samples [key $section samples 0] statistic [key $section statistic worst] \
                at [key $section at] \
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
proc datasheet::margin {row value} {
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
proc datasheet::values_file {path} {
    set lines [measure::read_lines $path "values file"]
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
proc datasheet::log_figures {text} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} {
            dict lappend found [string tolower $name] $value
        }
    }
    return $found
}

# one number of a sample's figures; a failed measure or a missing line fails
proc datasheet::sample_value {figures name} {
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

# values

proc datasheet::is_number {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value]}]
}

# the corner is the first word of signoff's place: "tt", "tt sample 3",
# "ss_cold vdd5=4.5 rx_delay_ns=100", "tt, sigma of 20 samples"
proc datasheet::corner_of {where} {
    set word [lindex [split [string trim $where] " ,"] 0]
    if {$word eq {}} {
        error "place '$where' names no corner"
    }
    return $word
}

# least, typical and greatest of a row's {where value ...}; typical is the
# value at tt, or the one nearest the limit where tt has several (conditions
# or samples); each comes as {value where}, typical as {} when tt is absent
proc datasheet::pick {row pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "row [dict get $row name]: no values"
    }
    set least {}
    set greatest {}
    set typical {}
    foreach {where value} $pairs {
        if {![is_number $value]} {
            error "row [dict get $row name]: '$value' at $where is no number"
        }
        if {$least eq {} || $value < [lindex $least 0]} {
            set least [list $value $where]
        }
        if {$greatest eq {} || $value > [lindex $greatest 0]} {
            set greatest [list $value $where]
        }
        if {[corner_of $where] eq "tt"} {
            set margin [lindex [margin $row $value] 0]
            if {$typical eq {} || $margin < $typical_margin} {
                set typical [list $value $where]
                set typical_margin $margin
            }
        }
    }
    return [dict create min $least typical $typical max $greatest]
}

# cells that signoff simulated from their extraction in a run folder, from the
# first lines of each cells.spice that it writes
proc datasheet::extracted_cells {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder -- */cells.spice */*/cells.spice] {
        set channel [open $path]
        set text [read $channel 100000]
        close $channel
        foreach {-> cell} [regexp -all -inline -line {^\* (\w+), extracted by} $text] {
            if {$cell ni $found} {
                lappend found $cell
            }
        }
    }
    return [lsort $found]
}

# source of a row: the model's rows and the logic's name what they run,
# others follow signoff's label with the drawn cells that the bench's runs
# took from their extraction
proc datasheet::source_words {bench label extracted} {
    variable own_sources
    if {[dict exists $own_sources $bench]} {
        return [dict get $own_sources $bench]
    }
    switch -- $label {
        schematic {
            if {$extracted ne {}} {
                return "extracted [join $extracted {, }], other blocks schematic"
            }
            return schematic
        }
        layout {
            return "extracted layout"
        }
        configured {
            return "configured netlist"
        }
    }
    error "netlist label '$label' is not one that signoff writes"
}

# values.csv with the label of each row: {values labels}
proc datasheet::read_values {path} {
    lassign [values_file $path] values netlists
    set channel [open $path]
    set lines [lrange [split [string trim [read $channel]] "\n"] 1 end]
    close $channel
    set labels [dict create]
    foreach line $lines {
        lassign [csv::split $line] row where value unit netlist
        if {[dict exists $labels $row] && [dict get $labels $row] ne $netlist} {
            error "$path: row $row is labelled both [dict get $labels $row] and $netlist"
        }
        dict set labels $row $netlist
    }
    return [list $values $labels]
}

# ROW keys of NAME:spec:ROW lines in the pending list
proc datasheet::pending_rows {path name} {
    if {![file readable $path]} {
        error "no pending list $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp "^$name:spec:(\\S+)" $line -> row]} {
            lappend found $row
        }
    }
    return $found
}

# {key reason ...} of the pending list, in its order
proc datasheet::open_items {path} {
    if {![file readable $path]} {
        error "no pending list $path"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set items {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path, line $number: '$line' has no reason"
        }
        lappend items $key $reason
    }
    return $items
}

# rows of the locked file first, then the project's own
proc datasheet::rows {config} {
    set files [read_configuration $config]
    set ordered [concat [lrange $files 2 end] [lrange $files 0 1]]
    set about [dict create]
    set fixed {}
    foreach {path document} $ordered {
        foreach section [entries $document spec] {
            dict set about [key $section name] [key $section about]
        }
        foreach section [entries $document bench] {
            if {[key $section no_corners] ne {}} {
                lappend fixed [key $section name]
            }
        }
    }
    return [lmap row [spec_rows $ordered] {
        dict set row about [dict get $about [dict get $row name]]
        dict set row no_corners [expr {[dict get $row bench] in $fixed}]
    }]
}

proc datasheet::limit_words {row} {
    set low [dict get $row min]
    set high [dict get $row max]
    if {$low ne {} && $high ne {}} {
        set text "$low to $high"
    } elseif {$low ne {}} {
        set text "$low or more"
    } else {
        set text "$high or less"
    }
    if {[dict get $row statistic] ne "worst"} {
        set text "[dict get $row statistic] $text"
    }
    if {[dict get $row stretch]} {
        append text " (stretch)"
    }
    return $text
}

proc datasheet::value_words {pair {plain {}}} {
    if {$pair eq {}} {
        return "not measured"
    }
    lassign $pair value where
    if {$where eq $plain} {
        return [format %.4g $value]
    }
    return "[format %.4g $value] ($where)"
}

# one line of the table for each row: {name about limit min typical max unit source}
proc datasheet::characteristics {rows values labels folder pending} {
    set lines {}
    foreach row $rows {
        set name [dict get $row name]
        set about [dict get $row about]
        set limit [limit_words $row]
        set unit [dict get $row unit]
        if {![dict exists $values $name]} {
            set missing [expr {$name in $pending ? "not measured (pending)" : "not measured"}]
            lappend lines [list $name $about $limit $missing $missing $missing $unit none]
            continue
        }
        set picked [pick $row [dict get $values $name]]
        set extracted [extracted_cells [file join $folder [dict get $row bench]]]

        # a bench that simulates no corner is filed by signoff under tt
        set plain {}
        if {[dict exists $row no_corners] && [dict get $row no_corners]} {
            set plain tt
        }
        lappend lines [list $name $about $limit \
            [value_words [dict get $picked min] $plain] [value_words [dict get $picked typical] tt] \
            [value_words [dict get $picked max] $plain] $unit \
            [source_words [dict get $row bench] [dict get $labels $name] $extracted]]
    }
    foreach name [dict keys $values] {
        if {$name ni [lmap row $rows {dict get $row name}]} {
            error "values hold row $name, which the configuration does not have"
        }
    }
    return $lines
}

# rst comment, wrapped
proc datasheet::comment {text} {
    set lines [split [string trim [measure::paragraph $text]] "\n"]
    return ".. [join $lines "\n   "]\n\n"
}

# rst list-table, which wraps the long conditions
proc datasheet::list_table {header widths lines} {
    set text ".. list-table::\n   :header-rows: 1\n   :widths: [join $widths { }]\n\n"
    foreach line [linsert $lines 0 $header] {
        set first 1
        foreach cell $line {
            append text [string trimright "[expr {$first ? {   * -} : {     -}}] $cell"] "\n"
            set first 0
        }
    }
    return $text
}

# the run

# the commit, and whether the paths that a result depends on differ from it;
# the pathspecs leave out what make datasheet itself writes
proc datasheet::commit_words {{paths {. :!doc/characteristics.rst :!doc/open_items.rst :!doc/*.png}}} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        error "not in a git checkout, so the commit cannot be named"
    }
    if {[catch {exec git status --porcelain --untracked-files=no -- {*}$paths} changes] || $changes ne {}} {
        return "commit $commit with uncommitted changes"
    }
    return "commit $commit"
}

# a values file from signoff run has report.json beside its spec folder
proc datasheet::run_kind {values} {
    set top [file dirname [file dirname $values]]
    return [expr {[file exists [file join $top report.json]] ? "signoff run" : "signoff sim"}]
}

proc datasheet::run_words {values given} {
    if {$given ne {}} {
        return $given
    }
    return "the [run_kind $values] whose values are in $values, read at [commit_words]"
}

proc datasheet::table_main {values_path run} {
    variable config
    variable table
    variable open_table
    variable pending
    set rows [rows $config]
    lassign [read_values $values_path] values labels
    set folder [file dirname $values_path]
    set lines [characteristics $rows $values $labels $folder [pending_rows $pending clampreceiver]]
    set run [run_words $values_path $run]

    set text [comment "generated by doc/datasheet.tcl (make datasheet) from $run, with the rows of\
        $config; the next run overwrites it"]
    append text [measure::paragraph "The table below is generated by doc/datasheet.tcl, which ``make\
        datasheet`` runs, from $run, with the rows and limits of $config. The minimum and maximum are taken over every corner, condition and\
        mismatch sample that the row runs at, with the place in parentheses. The typical value is the one\
        at tt, or the one nearest the limit where tt has several. A row whose bench simulates no corner\
        (the logic and the flow, which times its own slow and fast corners) has one value and no place. A\
        row that the run did not measure is printed as not measured."]
    append text [list_table {Row Conditions Limit Min {Typ (tt)} Max Unit Source} {12 34 10 12 12 12 6 12} $lines]
    set channel [open $table w]
    puts -nonewline $channel $text
    close $channel
    puts "table of [llength $lines] rows written to $table"

    set items [open_items $pending]
    set text [comment "generated by doc/datasheet.tcl (make datasheet) from $pending at [commit_words $pending];\
        the next run overwrites it"]
    append text [measure::paragraph "The open items below are those of $pending at [commit_words $pending], with\
        their reasons as written there."]
    set lines {}
    foreach {key reason} $items {
        lappend lines [list "``$key``" $reason]
    }
    append text [list_table {Item Reason} {30 70} $lines]
    set channel [open $open_table w]
    puts -nonewline $channel $text
    close $channel
    puts "[llength $lines] open items written to $open_table"
}

# plots

proc datasheet::write_data {path header rows} {
    set channel [open $path w]
    puts $channel "# $header"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# wrdata table of the ac bench: frequency and gain in dB, with or without a
# line of names
proc datasheet::read_gain {path} {
    set lines [measure::read_lines $path "gain table"]
    if {[llength $lines] > 0 && ![is_number [lindex [lindex $lines 0] 0]]} {
        set lines [lrange $lines 1 end]
    }
    if {[llength $lines] < 10} {
        error "gain table $path has [llength $lines] rows"
    }
    set rows {}
    set previous 0
    foreach line $lines {
        if {[llength $line] != 2} {
            error "gain table $path: row '$line' does not hold a frequency and a gain"
        }
        lassign $line frequency gain
        if {![is_number $frequency] || ![is_number $gain]} {
            error "gain table $path: row '$line' holds no number"
        }
        if {$frequency <= $previous} {
            error "gain table $path: frequency $frequency does not rise"
        }
        set previous $frequency
        lappend rows [list $frequency $gain]
    }
    return $rows
}

# input noise density in nV/rtHz from the noise_density bench: total and
# switch at out, and the gain, for each frequency; as in the noise bench, the
# switch's own term is never taken below the thermal noise of its on-resistance
proc datasheet::noise_density {path resistance temperature} {
    variable boltzmann
    set table [measure::read_table $path]
    if {![is_number $resistance] || $resistance <= 0} {
        error "switch on-resistance '$resistance' is not a positive number"
    }
    set rows {}
    foreach frequency [measure::column $table frequency] total [measure::column $table total] \
            switch [measure::column $table switch] gain [measure::column $table gain] {
        if {$total <= 0 || $gain <= 0} {
            error "noise table $path: total or gain not positive at $frequency Hz"
        }
        set thermal [expr {4 * $boltzmann * ($temperature + 273.15) * $resistance * $gain * $gain}]
        set corrected [expr {$total - $switch + max($switch, $thermal)}]
        lappend rows [list $frequency [expr {1e9 * sqrt($corrected) / $gain}]]
    }
    if {[llength $rows] < 10} {
        error "noise table $path has [llength $rows] rows"
    }
    return $rows
}

# a figure printed as 'name = number' in a run log
proc datasheet::log_value {path name} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {sample_value [log_figures $text] $name} value]} {
        error "$path: $value"
    }
    return $value
}

# trimmed offsets of a values file by corner, {corner {sample value ...} ...},
# and the offset before trim from each sample's log where the run folder holds it
proc datasheet::trim_samples {path} {
    lassign [read_values $path] values labels
    if {![dict exists $values offset_trimmed]} {
        error "$path holds no offset_trimmed row"
    }
    set samples [dict create]
    foreach {where value} [dict get $values offset_trimmed] {
        if {![regexp {^(\w+) sample (\d+)$} $where -> corner sample]} {
            error "$path: offset_trimmed at '$where' is not one mismatch sample"
        }
        set log [file join [file dirname $path] trim ${corner}_sample_$sample command.log]
        set untrimmed [log_value $log offset_untrimmed_mv]
        dict lappend samples $corner [list $sample $value $untrimmed]
    }
    return $samples
}

proc datasheet::signoff_sim {config bench corners folder} {
    variable cores
    file delete -force $folder
    set command [list signoff sim $config $bench --corner [join $corners ,] -j $cores --out $folder]
    puts [join $command " "]
    if {[catch {exec {*}$command 2>@1} output]} {
        puts $output
        error "signoff sim of $bench failed"
    }
    puts $output
    return $output
}

proc datasheet::gnuplot {script settings} {
    set words {}
    foreach {name value} $settings {
        if {[is_number $value]} {
            lappend words "$name=$value"
        } else {
            lappend words "$name='[string map {' ''} $value]'"
        }
    }
    set picture [dict get $settings output]
    file delete $picture
    if {[catch {exec gnuplot -e [join $words "; "] $script 2>@1} output]} {
        error "gnuplot $script failed: $output"
    }
    if {![file exists $picture] || [file size $picture] == 0} {
        error "gnuplot $script drew no $picture"
    }
}

proc datasheet::extraction_words {folder} {
    set extracted [extracted_cells $folder]
    if {$extracted eq {}} {
        return "schematic"
    }
    return "[join $extracted {, }] extracted"
}

proc datasheet::temperature {corner} {
    variable config
    foreach {path document} [read_configuration $config] {
        foreach section [entries $document corner] {
            if {[key $section name] eq $corner} {
                return [key $section temp]
            }
        }
    }
    error "no corner $corner in $config"
}

proc datasheet::row_max {config name} {
    foreach row [rows $config] {
        if {[dict get $row name] eq $name && [is_number [dict get $row max]]} {
            return [dict get $row max]
        }
    }
    error "$config has no row $name with a max"
}

proc datasheet::plot_config {} {
    variable config
    variable plot_config
    file mkdir [file dirname $plot_config]
    set channel [open $plot_config w]
    puts $channel "# written by doc/datasheet.tcl: the channel's configuration and the plot-only benches"
    puts $channel "include = \"$config\""
    puts $channel ""
    puts $channel "\[\[bench\]\]"
    puts $channel "name = \"noise_density\""
    puts $channel "deck = \"benches/noise_density.sp\""
    close $channel
    return $plot_config
}

proc datasheet::plots_main {trim_path run} {
    variable config
    variable work
    variable gain_corners
    if {[auto_execok gnuplot] eq {}} {
        error "gnuplot is not installed, so no plot can be drawn"
    }
    set commit [commit_words]
    set data [file join $work data]
    file mkdir $data

    # trim first, so a missing run fails before any simulation
    set samples [trim_samples $trim_path]
    set trim_run [expr {$run ne {} ? $run : "[run_kind $trim_path] in [file dirname [file dirname $trim_path]], read at $commit"}]

    # gain
    set folder [file join $work ac]
    signoff_sim $config ac $gain_corners $folder
    set files {}
    foreach corner $gain_corners {
        set path [file join $data gain_$corner.dat]
        write_data $path "frequency gain_db, ac bench, $corner" \
            [read_gain [file join $folder spec ac $corner ac.txt]]
        lappend files $path
    }
    gnuplot doc/gain.gp [list files [join $files " "] names [join $gain_corners " "] output [file join $work gain.png] \
        heading "ac bench, pad to out, [join $gain_corners {, }], [extraction_words [file join $folder spec ac]]" \
        origin "signoff sim in $folder, $commit"]

    # noise
    set folder [file join $work noise]
    signoff_sim [plot_config] noise_density tt $folder
    set run_folder [file join $folder spec noise_density tt]
    set resistance [log_value [file join $run_folder run.log] switch_ron_ohm]
    set totals [measure::read_table [file join $run_folder noise_total.txt]]
    set table [open [file join $run_folder noise_density.txt] w]
    puts $table "frequency total switch gain"
    foreach frequency [measure::column $totals frequency] total [measure::column $totals total] \
            gain [measure::column $totals gain] switch [measure::switch_terms [file join $run_folder noise_density.raw]] {
        puts $table "$frequency $total $switch $gain"
    }
    close $table
    set path [file join $data noise_tt.dat]
    write_data $path "frequency input_nv, noise_density bench, tt" \
        [noise_density [file join $run_folder noise_density.txt] $resistance [temperature tt]]
    gnuplot doc/noise.gp [list data $path output [file join $work noise.png] \
        limit [row_max $config noise] stretch [row_max $config noise_stretch] \
        heading "noise_density bench, 200 Ohm source, tt, [extraction_words [file join $folder spec noise_density]]" \
        origin "signoff sim in $folder, $commit"]

    # echo
    set folder [file join $work channel]
    signoff_sim $config channel tt $folder
    set path [file join $folder spec channel tt channel.txt]
    measure::read_table $path
    gnuplot doc/echo.gp [list data $path output [file join $work echo.png] \
        heading "channel bench, tt, [extraction_words [file join $folder spec channel]]" \
        origin "signoff sim in $folder, $commit"]

    # trim
    set files {}
    set names {}
    set count 0
    foreach corner [dict keys $samples] {
        set path [file join $data trim_$corner.dat]
        set rows {}
        foreach entry [lsort -integer -index 0 [dict get $samples $corner]] {
            lappend rows [linsert $entry 0 [incr count]]
        }
        write_data $path "index sample offset_trimmed_mv offset_untrimmed_mv, trim bench, $corner" $rows
        lappend files $path
        lappend names $corner
    }
    set limit [row_max $config offset_trimmed]
    gnuplot doc/trim.gp [list files [join $files " "] names [join $names " "] output [file join $work trim.png] limit $limit \
        heading "trim bench, [join $names {, }], $count samples, [extraction_words [file join [file dirname $trim_path] trim]]" \
        origin $trim_run]

    # doc/ changes only once every plot is drawn
    foreach name {gain noise echo trim} {
        file copy -force [file join $work $name.png] doc/$name.png
    }
    puts "drawn: doc/gain.png doc/noise.png doc/echo.png doc/trim.png"
}

if {[info script] eq $::argv0} {
    cd $datasheet_root
    lassign $argv mode path run
    if {$mode eq "table" && $path ne {}} {
        set code [catch {datasheet::table_main $path $run} message]
    } elseif {$mode eq "plots" && $path ne {}} {
        set code [catch {datasheet::plots_main $path $run} message]
    } else {
        puts stderr "usage: tclsh doc/datasheet.tcl table VALUES \[RUN\] | plots TRIM_VALUES \[RUN\]"
        exit 2
    }
    if {$code} {
        puts stderr "datasheet.tcl $mode: $message"
        exit 1
    }
}
