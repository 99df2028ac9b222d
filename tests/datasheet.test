package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc datasheet.tcl]
set cases [file join $root tests cases]
cd $root

proc row {args} {
    return [dict merge {name test figure bench.figure bench bench quantity figure unit mV about {}
        stretch 0 samples 0 statistic worst at {} min {} max {}} $args]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc picked {row pairs} {
    set found [datasheet::pick $row $pairs]
    return [list [dict get $found min] [dict get $found typical] [dict get $found max]]
}

# corners from signoff's places

test corner-places {each form of place gives its corner} -body {
    lmap where {tt {tt sample 3} {ss_cold vdd5=4.5 rx_delay_ns=100} {ff_hot, sigma of 20 samples}} {
        datasheet::corner_of $where
    }
} -result {tt tt ss_cold ff_hot}

test corner-empty {an empty place fails} -body {
    datasheet::corner_of { }
} -returnCodes error -match glob -result {*names no corner*}

# least, typical and greatest

test pick-known {bandwidth at three corners} -body {
    picked [row min 7] {tt 22.0 ss_hot 17.6 ff_cold 24.2}
} -result {{17.6 ss_hot} {22.0 tt} {24.2 ff_cold}}

test pick-reversed {the same values in the other order give the same picks} -body {
    picked [row min 7] {ff_cold 24.2 ss_hot 17.6 tt 22.0}
} -result {{17.6 ss_hot} {22.0 tt} {24.2 ff_cold}}

test pick-negative {negative values: the least is the most negative} -body {
    picked [row min -0.3] {tt -0.117 ff_cold -0.123 ss_cold -0.110}
} -result {{-0.123 ff_cold} {-0.117 tt} {-0.110 ss_cold}}

test typical-max-first {of two values at tt under a max, the larger is typical when it comes first} -body {
    dict get [datasheet::pick [row max 10] {{tt vdd5=5.5} 4.05 {tt vdd5=4.5} 3.90 ss_cold 4.76}] typical
} -result {4.05 {tt vdd5=5.5}}

test typical-max-last {and when it comes last} -body {
    dict get [datasheet::pick [row max 10] {ss_cold 4.76 {tt vdd5=4.5} 3.90 {tt vdd5=5.5} 4.05}] typical
} -result {4.05 {tt vdd5=5.5}}

test typical-min {of two values at tt over a min, the smaller is typical, in both orders} -body {
    list [dict get [datasheet::pick [row min 7] {{tt a} 20 {tt b} 15}] typical] \
        [dict get [datasheet::pick [row min 7] {{tt b} 15 {tt a} 20}] typical]
} -result {{15 {tt b}} {15 {tt b}}}

test typical-window {in a window the value nearer either end is typical} -body {
    list [dict get [datasheet::pick [row min 19 max 21] {{tt a} 19.9 {tt b} 20.3}] typical] \
        [dict get [datasheet::pick [row min 19 max 21] {{tt b} 20.3 {tt a} 19.9}] typical]
} -result {{20.3 {tt b}} {20.3 {tt b}}}

test typical-absent {a row with no value at tt has no typical value} -body {
    dict get [datasheet::pick [row max 5] {ss_cold 1.0 ff_hot 2.0}] typical
} -result {}

test pick-nan {nan fails} -body {
    datasheet::pick [row max 5] {tt nan}
} -returnCodes error -match glob -result {*no number*}

test pick-none {no values fail} -body {
    datasheet::pick [row max 5] {}
} -returnCodes error -match glob -result {*no values*}

# values files

test values-known {the case file gives places, values and labels} -body {
    lassign [datasheet::read_values [file join $cases datasheet_values.csv]] values labels
    list [dict get $values bandwidth] [dict get $values comparator_offset] [dict get $labels recovery]
} -result {{tt 22.0 ss_hot 17.6 ff_cold 24.2} {{tt, sigma of 20 samples} 1.31 {ff_hot, sigma of 20 samples} 1.33} schematic}

test values-missing {a missing file fails} -body {
    datasheet::read_values [file join $cases datasheet_no_such.csv]
} -returnCodes error -match glob -result {*no values file*}

test values-header {a file with another header fails} -body {
    datasheet::read_values [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*header*}

test values-ragged {a line of four fields fails} -body {
    datasheet::read_values [file join $cases datasheet_ragged.csv]
} -returnCodes error -match glob -result {*4 fields*}

test values-text {a value that is a word fails} -body {
    datasheet::read_values [file join $cases datasheet_text.csv]
} -returnCodes error -match glob -result {*no number*}

test values-labels {a row with two labels fails} -body {
    datasheet::read_values [file join $cases datasheet_label.csv]
} -returnCodes error -match glob -result {*labelled both*}

# the table

set table_rows [list \
    [row name bandwidth bench ac min 7 unit MHz about {-3 dB frequency}] \
    [row name recovery bench pulse max 10 about {out 1.5 us after the pulse}] \
    [row name model_gain bench model max 0.5 unit dB] \
    [row name hd3 bench hd3 max -40 unit dBc stretch 1]]

test table-known {measured rows get their picks, missing ones are not measured} -body {
    lassign [datasheet::read_values [file join $cases datasheet_values.csv]] values labels
    set values [dict filter $values key bandwidth recovery]
    datasheet::characteristics $table_rows $values $labels [file join $cases no_such_folder] {model_gain}
} -result [list \
    {bandwidth {-3 dB frequency} {7 or more} {17.6 (ss_hot)} 22 {24.2 (ff_cold)} MHz schematic} \
    {recovery {out 1.5 us after the pulse} {10 or less} {3.9 (tt vdd5=4.5 rx_delay_ns=100)} {4.05 (tt vdd5=5.5 rx_delay_ns=300)} {4.76 (ss_cold vdd5=4.5 rx_delay_ns=300)} mV schematic} \
    {model_gain {} {0.5 or less} {not measured (pending)} {not measured (pending)} {not measured (pending)} dB none} \
    {hd3 {} {-40 or less (stretch)} {not measured} {not measured} {not measured} dBc none}]

test table-no-corners {a row whose bench simulates no corner shows its value without a place} -body {
    set rows [list [row name flow_slack bench flow min 0 unit ns no_corners 1] [row name bandwidth bench ac min 7]]
    set values {flow_slack {tt 0.1767} bandwidth {tt 22.0}}
    set labels {flow_slack configured bandwidth schematic}
    lmap line [datasheet::characteristics $rows $values $labels [file join $cases no_such_folder] {}] {
        lrange $line 3 5
    }
} -result {{0.1767 0.1767 0.1767} {{22 (tt)} 22 {22 (tt)}}}

test rows-no-corners {the configuration's no_corners benches mark their rows} -body {
    set marked {}
    cd $root
    foreach row [datasheet::rows signoff/clampreceiver.toml] {
        if {[dict get $row no_corners]} {
            lappend marked [dict get $row name]
        }
    }
    lsort $marked
} -result {flow_slack flow_violations logic_bench logic_reset}

test table-stranger {a row in the values that the configuration lacks fails} -body {
    lassign [datasheet::read_values [file join $cases datasheet_stranger.csv]] values labels
    datasheet::characteristics $table_rows $values $labels [file join $cases no_such_folder] {}
} -returnCodes error -match glob -result {*unknown_row*}

test extracted-known {a run folder names the cells taken from their extraction} -body {
    list [datasheet::extracted_cells [file join $cases datasheet_run ac]] \
        [datasheet::extracted_cells [file join $cases datasheet_run comparator]] \
        [datasheet::extracted_cells [file join $cases datasheet_run no_such_bench]]
} -result {lna_core {} {}}

test table-extracted {the source column follows the bench's run folder} -body {
    set rows [list [row name bandwidth bench ac min 7] [row name comparator_offset bench comparator max 5]]
    set values {bandwidth {tt 22.0} comparator_offset {{tt, sigma of 20 samples} 1.31}}
    set labels {bandwidth schematic comparator_offset schematic}
    lmap line [datasheet::characteristics $rows $values $labels [file join $cases datasheet_run] {}] {
        lindex $line end
    }
} -result {{extracted lna_core, other blocks schematic} schematic}

test source-words {the model's and the logic's rows, extracted cells and signoff's labels} -body {
    list [datasheet::source_words model configured {}] [datasheet::source_words logic configured {}] \
        [datasheet::source_words ac schematic lna_core] \
        [datasheet::source_words ac schematic {}] \
        [datasheet::source_words core layout {}]
} -result {model {trim_sar RTL in Icarus} {extracted lna_core, other blocks schematic} schematic {extracted layout}}

test source-unknown {a label that signoff does not write fails} -body {
    datasheet::source_words ac simulated {}
} -returnCodes error -match glob -result {*not one that signoff writes*}

test limit-words {limits in words} -body {
    list [datasheet::limit_words [row min 19 max 21]] [datasheet::limit_words [row max 5 statistic sigma]] \
        [datasheet::limit_words [row max 8 stretch 1]]
} -result {{19 to 21} {sigma 5 or less} {8 or less (stretch)}}

test rows-configuration {the channel's rows come locked rows first, each with its limit} -body {
    set rows [datasheet::rows signoff/clampreceiver.toml]
    set names [lmap row $rows {dict get $row name}]
    set noise [lsearch -inline -index 1 [lmap row $rows {list [dict get $row max] [dict get $row name]}] noise]
    list [lindex $names 0] [expr {[lsearch $names gate_hold] > [lsearch $names hd3]}] [lindex $noise 0]
} -result {echo_typical 1 12}

test table-file {the written table says that it is generated and names its run} -setup {
    set saved [list $datasheet::table $datasheet::open_table]
    set datasheet::table [file join $root build datasheet_test.rst]
    set datasheet::open_table [file join $root build datasheet_test_open.rst]
    file mkdir [file dirname $datasheet::table]
} -body {
    datasheet::table_main [file join $cases datasheet_values.csv] {the case file}
    set channel [open $datasheet::table]
    set text [read $channel]
    close $channel
    list [string match {.. generated by doc/datasheet.tcl (make datasheet) from the case file*} $text] \
        [regexp {model_gain\n\s+- [^\n]*\n\s+- [^\n]*\n\s+- not measured} $text]
} -cleanup {
    file delete $datasheet::table $datasheet::open_table
    lassign $saved datasheet::table datasheet::open_table
} -output {*} -match glob -result {1 1}

test open-known {items of the pending list with their reasons, group labels left out} -body {
    datasheet::open_items [file join $cases datasheet_pending]
} -result {clampreceiver:spec:model_gain {the real-number model and its bench are not built yet} datasheet {the datasheet is not written yet} lna_core:spec:core_bandwidth {tool: a reason, with words}}

test open-garbled {an item without a reason fails} -body {
    datasheet::open_items [file join $cases datasheet_pending_garbled]
} -returnCodes error -match glob -result {*line 2*no reason*}

test open-missing {a missing pending list fails} -body {
    datasheet::open_items [file join $cases datasheet_no_such_pending]
} -returnCodes error -match glob -result {*no pending list*}

# plot data

test gain-known {the gain table gives its rows} -body {
    set rows [datasheet::read_gain [file join $cases datasheet_gain.txt]]
    list [llength $rows] [lindex $rows 5]
} -result {10 {3.5e6 20.0}}

test gain-named {a line of names is passed over} -body {
    llength [datasheet::read_gain [file join $cases datasheet_gain_named.txt]]
} -result 10

test gain-missing {a missing table fails} -body {
    datasheet::read_gain [file join $cases datasheet_no_such.txt]
} -returnCodes error -match glob -result {*no gain table*}

test gain-short {a row without its gain fails} -body {
    datasheet::read_gain [file join $cases datasheet_gain_short.txt]
} -returnCodes error -match glob -result {*does not hold*}

test gain-order {a frequency that falls fails} -body {
    datasheet::read_gain [file join $cases datasheet_gain_order.txt]
} -returnCodes error -match glob -result {*does not rise*}

test noise-known {60 nV/rtHz at out and a gain of 10, switch term above thermal, is 6.00 nV/rtHz} -body {
    set rows [datasheet::noise_density [file join $cases datasheet_noise_strong.txt] 50 27]
    near [lindex $rows 0 1] 6.000 1e-3
} -result 1

test noise-thermal {a switch term of 0 is raised to 4kTR of 50 Ohm at 27 C, 6.069 nV/rtHz} -body {
    set rows [datasheet::noise_density [file join $cases datasheet_noise_plain.txt] 50 27]
    near [lindex $rows end 1] 6.069 1e-3
} -result 1

test noise-negative {a negative switch term never lowers the total, 6.150 nV/rtHz} -body {
    set rows [datasheet::noise_density [file join $cases datasheet_noise_negative.txt] 50 27]
    near [lindex $rows 3 1] 6.150 1e-3
} -result 1

test noise-nan {nan in the table fails} -body {
    datasheet::noise_density [file join $cases datasheet_noise_nan.txt] 50 27
} -returnCodes error -match glob -result {*no number*}

test noise-resistance {an on-resistance that is not positive fails} -body {
    datasheet::noise_density [file join $cases datasheet_noise_plain.txt] 0 27
} -returnCodes error -match glob -result {*not a positive number*}

test trim-known {trimmed offsets by corner, with the offset before trim from each log} -body {
    datasheet::trim_samples [file join $cases datasheet_trim spec values.csv]
} -result {tt {{2 0.64 -1.984} {1 0.93 0.157}} ff_cold {{1 0.26 2.35}}}

test trim-nolog {a sample without its log fails} -body {
    datasheet::trim_samples [file join $cases datasheet_trim_nolog spec values.csv]
} -returnCodes error -match glob -result {*no log*}

test trim-norow {a values file without offset_trimmed fails} -body {
    datasheet::trim_samples [file join $cases crossings_values.csv]
} -returnCodes error -match glob -result {*no offset_trimmed row*}

# margins, values and logs

test max-inside {1.8 under a max of 2.0 is a margin of 10 %} -body {
    lassign [datasheet::margin [row max 2.0] 1.8] margin kind bound
    list [near $margin 0.10 1e-12] $kind $bound
} -result {1 share max}

test max-outside {2.2 over a max of 2.0 is -10 %} -body {
    set margin [datasheet::margin [row max 2.0] 2.2]
    near [lindex $margin 0] -0.10 1e-12
} -result 1

test min-inside {7.7 over a min of 7 is +10 %} -body {
    set margin [datasheet::margin [row min 7] 7.7]
    list [near [lindex $margin 0] 0.10 1e-12] [lindex $margin 2]
} -result {1 min}

test min-outside {6.3 under a min of 7 is -10 %} -body {
    set margin [datasheet::margin [row min 7] 6.3]
    near [lindex $margin 0] -0.10 1e-12
} -result 1

test half-way {1.0 against a max of 2.0 is 50 %, not 100 % or 200 %} -body {
    near [lindex [datasheet::margin [row max 2.0] 1.0] 0] 0.5 1e-12
} -result 1

test negative-limit {-44 dBc against a max of -40 is 10 %, and -0.27 V against a min of -0.3 is 10 %} -body {
    list [near [lindex [datasheet::margin [row max -40] -44] 0] 0.10 1e-12] \
        [near [lindex [datasheet::margin [row min -0.3] -0.27] 0] 0.10 1e-12] \
        [near [lindex [datasheet::margin [row max -40] -36] 0] -0.10 1e-12]
} -result {1 1 1}

test zero-limit {a limit of 0 gives the margin in the figure's unit} -body {
    set inside [datasheet::margin [row max 0] -0.5]
    set outside [datasheet::margin [row min 0] -0.25]
    list [near [lindex $inside 0] 0.5 1e-12] [lindex $inside 1] \
        [near [lindex $outside 0] -0.25 1e-12] [lindex $outside 1]
} -result {1 unit 1 unit}

test nearer-min {19.38 between 19 and 21 is 19 % of the window from the min} -body {
    lassign [datasheet::margin [row min 19 max 21] 19.38] margin kind bound
    list [near $margin 0.19 1e-12] $bound
} -result {1 min}

test nearer-max {20.79 between 19 and 21 is 10.5 % of the window from the max} -body {
    lassign [datasheet::margin [row min 19 max 21] 20.79] margin kind bound
    list [near $margin 0.105 1e-12] $bound
} -result {1 max}

test window-outside {18.8 below a window of 19 to 21 is outside by 10 % of it} -body {
    set margin [datasheet::margin [row min 19 max 21] 18.8]
    list [near [lindex $margin 0] -0.10 1e-12] [lindex $margin 2]
} -result {1 min}

test window-empty {a window whose max is below its min fails} -body {
    datasheet::margin [row min 21 max 19] 20
} -returnCodes error -match glob -result {*empty window*}

test values-known {values.csv gives each row's places and values, quoted places too} -body {
    lassign [datasheet::values_file [file join $cases crossings_values.csv]] values netlists
    list [dict get $values bandwidth] [dict get $values comparator_offset] $netlists
} -result {{{sf vdd5=4.5} 14.0353 {sf vdd5=5.5} 14.0352} {{sf, sigma of 20 samples} 2.07} schematic}

test values-missing {a missing values file fails} -body {
    datasheet::values_file [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {*no values file*}

test values-header {a file with another header fails} -body {
    datasheet::values_file [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*header*}

test values-nan {a value of nan fails} -body {
    datasheet::values_file [file join $cases crossings_values_nan.csv]
} -returnCodes error -match glob -result {*no number*}

test values-ragged {a line of four fields fails} -body {
    datasheet::values_file [file join $cases crossings_values_ragged.csv]
} -returnCodes error -match glob -result {*4 fields*}

test log-known {a sample's log gives its figures, a measure's extra words and the TEMP line aside} -body {
    set channel [open [file join $cases crossings_sample.log]]
    set figures [datasheet::log_figures [read $channel]]
    close $channel
    list [datasheet::sample_value $figures offset_mv] [datasheet::sample_value $figures decision] [dict exists $figures temp]
} -result {-0.794678 3.967537e-09 0}

test log-missing {a figure that the sample did not print fails} -body {
    datasheet::sample_value [datasheet::log_figures "offset_mv = 1.0\n"] dac_span_low_mv
} -returnCodes error -match glob -result {*no line 'dac_span_low_mv = number'*}

test log-nan {a failed measure fails} -body {
    set channel [open [file join $cases crossings_sample_nan.log]]
    set figures [datasheet::log_figures [read $channel]]
    close $channel
    datasheet::sample_value $figures offset_mv
} -returnCodes error -match glob -result {*offset_mv is 'nan'*}

test margin-garbled {a figure that is no number fails} -body {
    datasheet::margin [row max 2.0] nan
} -returnCodes error -match glob -result {*no number*}

test rows-known {rows of both files with their limits; model_gain is kept, the stretch row without a limit is not} -body {
    set rows [datasheet::spec_rows [datasheet::read_configuration [file join $cases crossings_main.toml]]]
    lmap row $rows {list [dict get $row name] [dict get $row min] [dict get $row max] [dict get $row statistic]}
} -result {{systematic_offset {} 3.5 worst} {bandwidth 7 {} worst} {offset_trimmed {} 2.0 worst} {recovery {} 10 worst} {comparator_offset {} 5 sigma} {model_gain {} 0.5 worst} {noise_stretch {} 8 worst}}

test rows-no-limit {a binding row with neither min nor max fails} -body {
    datasheet::spec_rows [list x [datasheet::read_toml [file join $cases crossings_nolimit.toml]]]
} -returnCodes error -match glob -result {*neither min nor max*}


# configurations, read by python's toml reader

test toml-values {strings keep a #, arrays run over lines, inline tables nest} -body {
    set files [datasheet::read_configuration [file join $cases crossings_main.toml]]
    set limits [lindex $files 3]
    set bench [lindex [datasheet::entries [lindex $files 1] bench] 2]
    list [datasheet::key [lindex [datasheet::entries $limits spec] 0] about] [datasheet::key $bench cell] \
        [datasheet::key [lindex [datasheet::entries $limits spec] 2] at]
} -result {{a # in a string is no comment} {lna_core comparator} {vdd5 {4.5 5.5} rx_delay_ns {100 300}}}

test toml-garbled {a value that is no toml fails} -body {
    datasheet::read_toml [file join $cases crossings_garbled.toml]
} -returnCodes error -match glob -result {*crossings_garbled.toml is no toml*line 6*}

test toml-open {an inline table that never closes fails} -body {
    datasheet::read_toml [file join $cases crossings_open.toml]
} -returnCodes error -match glob -result {*crossings_open.toml is no toml*}

test toml-missing {a missing configuration fails} -body {
    datasheet::read_toml [file join $cases no_such.toml]
} -returnCodes error -match glob -result {*no configuration*}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
puts "datasheet: $passed passed, $failed failed"
cleanupTests
exit [expr {$failed > 0}]
