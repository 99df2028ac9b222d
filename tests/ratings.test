package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ratings.tcl]
set cases [file join $root tests cases]
set scratch [file join [tcltest::temporaryDirectory] ratings.[pid]]
file mkdir $scratch

# a run folder holding the case deck and cells under the names a run gives them
proc run_folder {name} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy -force [file join $::cases ratings_run.sp] [file join $folder run.sp]
    file copy -force [file join $::cases ratings_cells.spice] [file join $folder cells.spice]
    return $folder
}

# ngspice binary raw file of a transient, each row the time and one value a variable
# a name with parentheses is kept as it is, any other is a node voltage
proc write_raw {path variables rows} {
    set header [list "Title: * ratings test deck" "Date: Wed Dec 23 12:00:00  2026" \
        "Command: ngspice-45" "Plotname: Transient Analysis" "Flags: real" \
        "No. Variables: [expr {[llength $variables] + 1}]" "No. Points: [llength $rows]" \
        "Variables:" "\t0\ttime\ttime"]
    set index 0
    foreach variable $variables {
        incr index
        if {[string first ( $variable] >= 0} {
            lappend header "\t$index\t$variable\tcurrent"
        } else {
            lappend header "\t$index\tv($variable)\tvoltage"
        }
    }
    set channel [open $path wb]
    puts -nonewline $channel "[join $header \n]\nBinary:\n"
    foreach row $rows {
        puts -nonewline $channel [binary format q* $row]
    }
    close $channel
    return $path
}

# stdout of the script as figure -> value, figure_at -> where, and devices -> the count line;
# a failure as "failed: " and its stderr
proc ratings {folder instance args} {
    set errors [file join $::scratch stderr.txt]
    set code [catch {exec tclsh [file join $::root benches ratings.tcl] $folder $instance {*}$args 2> $errors} output]
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    if {$code} {
        return "failed: $message"
    }
    set found [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set found $name $value
    }
    foreach {- name where} [regexp -all -inline -line {^(\w+) at (.*)$} $output] {
        dict set found ${name}_at $where
    }
    regexp -line {^ratings: (.*)$} $output -> devices
    dict set found devices $devices
    return $found
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

set deck [run_folder deck]

# known answers

test thin-nfet-drain {a thin nfet with its drain rising to 2.3 V over gate and source at 0 reads 2.3} -body {
    write_raw [file join $deck thin_n.raw] {drain} {{0 0} {1e-6 1.15} {2e-6 2.3} {3e-6 1.0}}
    set found [ratings $deck xthin_n thin_n.raw]
    list [near [dict get $found rating_thin_v] 2.3 1e-3] [dict get $found rating_thin_v_at] \
        [dict get $found devices] [dict exists $found rating_thick_gate_v]
} -result {1 {xthin_n.xm1, drain-gate, 2 us} {1 devices of 1.8 V and 0 of 5 V under xthin_n} 0}

test thin-pfet-below-ground {a thin pfet with its source at 1.8 V and its drain pulled to -0.4 V reads 2.2} -body {
    write_raw [file join $deck thin_p.raw] {drain gate vdd} {{0 1.8 0 1.8} {1e-6 0.5 0 1.8} {2e-6 -0.4 0 1.8} {3e-6 0 0 1.8}}
    set found [ratings $deck xthin_p thin_p.raw]
    list [near [dict get $found rating_thin_v] 2.2 1e-3] [dict get $found rating_thin_v_at]
} -result {1 {xthin_p.xm1, source-drain, 2 us}}

test thin-every-pair {every pair of terminals of a thin device counts, either sign} -body {
    set nets {drain drain gate gate source source body well}
    set found {}
    foreach {one two} {drain gate source gate body gate drain source drain body source body} {
        foreach {high low} [list $one $two $two $one] {
            set row [list 1e-6]
            foreach node {drain gate source well} {
                lappend row [expr {$node eq [dict get $nets $high] ? 1.0 : $node eq [dict get $nets $low] ? -1.0 : 0.0}]
            }
            write_raw [file join $deck four.raw] {drain gate source well} [list {0 0 0 0 0} $row]
            set result [ratings $deck xthin_four four.raw]
            regexp {, (\S+),} [dict get $result rating_thin_v_at] -> terminals
            lappend found [dict get $result rating_thin_v] $terminals
        }
    }
    set found
} -result {2.0000 drain-gate 2.0000 gate-drain 2.0000 source-gate 2.0000 gate-source\
    2.0000 body-gate 2.0000 gate-body 2.0000 drain-source 2.0000 source-drain\
    2.0000 drain-body 2.0000 body-drain 2.0000 source-body 2.0000 body-source}

test thick-nfet-gate-over-drain {a 5 V nfet gate 5.6 V above its drain counts for the gate} -body {
    write_raw [file join $deck thick_n_gate.raw] {drain gate source} {{0 0 0 3} {1e-6 0 5.6 3} {2e-6 0 0 3}}
    set found [ratings $deck xthick_n thick_n_gate.raw]
    list [near [dict get $found rating_thick_gate_v] 5.6 1e-3] [dict get $found rating_thick_gate_v_at] \
        [near [dict get $found rating_thick_drain_v] 3 1e-3] [dict exists $found rating_thin_v]
} -result {1 {xthick_n.xm1, gate-drain, 1 us} 1 0}

test thick-nfet-drain-over-gate {a 5 V nfet drain 8 V above its gate counts for the drain only} -body {
    write_raw [file join $deck thick_n_drain.raw] {drain gate source} {{0 0 0 0} {1e-6 8 0 0} {2e-6 0 0 0}}
    set found [ratings $deck xthick_n thick_n_drain.raw]
    list [near [dict get $found rating_thick_gate_v] 0 1e-9] [near [dict get $found rating_thick_drain_v] 8 1e-3] \
        [dict get $found rating_thick_drain_v_at]
} -result {1 1 {xthick_n.xm1, drain-source, 1 us}}

test thick-pfet-gate-under-drain {a 5 V pfet gate 5.6 V below its drain counts for the gate} -body {
    write_raw [file join $deck thick_p_gate.raw] {drain gate source} {{0 5.6 5.6 2.6} {1e-6 5.6 0 2.6} {2e-6 5.6 5.6 2.6}}
    set found [ratings $deck xthick_p thick_p_gate.raw]
    list [near [dict get $found rating_thick_gate_v] 5.6 1e-3] [dict get $found rating_thick_gate_v_at] \
        [near [dict get $found rating_thick_drain_v] 3 1e-3]
} -result {1 {xthick_p.xm1, drain-gate, 1 us} 1}

test thick-pfet-gate-over-drain {a 5 V pfet gate 8 V above its drain counts for the drain only} -body {
    write_raw [file join $deck thick_p_drain.raw] {drain gate source} {{0 8 8 8} {1e-6 0 8 8} {2e-6 8 8 8}}
    set found [ratings $deck xthick_p thick_p_drain.raw]
    list [near [dict get $found rating_thick_gate_v] 0 1e-9] [near [dict get $found rating_thick_drain_v] 8 1e-3] \
        [dict get $found rating_thick_drain_v_at]
} -result {1 1 {xthick_p.xm1, source-drain, 1 us}}

test thick-nfet-source-over-gate {a 5 V nfet whose source side is 8 V above its gate counts for the drain only, because the extraction may name either side the source} -body {
    write_raw [file join $deck thick_n_source.raw] {drain gate source well} {{0 0 0 0 0} {1e-6 0 0 8 0} {2e-6 0 0 0 0}}
    set found [ratings $deck xthick_n_well thick_n_source.raw]
    list [near [dict get $found rating_thick_gate_v] 0 1e-9] [near [dict get $found rating_thick_drain_v] 8 1e-3] \
        [dict get $found rating_thick_drain_v_at]
} -result {1 1 {xthick_n_well.xm1, source-drain, 1 us}}

test thick-nfet-gate-over-source {a 5 V nfet gate 5.6 V above its source counts for the gate} -body {
    write_raw [file join $deck thick_n_over_source.raw] {drain gate source} {{0 3 0 0} {1e-6 3 5.6 0} {2e-6 3 0 0}}
    set found [ratings $deck xthick_n thick_n_over_source.raw]
    list [near [dict get $found rating_thick_gate_v] 5.6 1e-3] [dict get $found rating_thick_gate_v_at]
} -result {1 {xthick_n.xm1, gate-source, 1 us}}

test thick-pfet-gate-under-well {a 5 V pfet gate 5.6 V below its well counts for the gate} -body {
    write_raw [file join $deck thick_well.raw] {drain gate source well} {{0 0 0 0 0} {1e-6 0 0 0 5.6} {2e-6 0 0 0 0}}
    set found [ratings $deck xthick_well thick_well.raw]
    list [near [dict get $found rating_thick_gate_v] 5.6 1e-3] [dict get $found rating_thick_gate_v_at]
} -result {1 {xthick_well.xm1, body-gate, 1 us}}

test thick-pfet-gate-under-source {a 5 V pfet gate 5.6 V below its source counts for the gate} -body {
    write_raw [file join $deck thick_source.raw] {drain gate source well} {{0 0 0 0 0} {1e-6 0 0 5.6 0} {2e-6 0 0 0 0}}
    set found [ratings $deck xthick_well thick_source.raw]
    list [near [dict get $found rating_thick_gate_v] 5.6 1e-3] [dict get $found rating_thick_gate_v_at]
} -result {1 {xthick_well.xm1, source-gate, 1 us}}

# the worst device and the worst record

test worst-either-netlist-order {the larger of two devices wins in both netlist orders} -body {
    write_raw [file join $deck pair.raw] {low high} {{0 0 0} {1e-6 1.2 0.4} {2e-6 0.3 1.6} {3e-6 0 0}}
    set up [ratings $deck xup pair.raw]
    set down [ratings $deck xdown pair.raw]
    list [near [dict get $up rating_thin_v] 1.6 1e-3] [dict get $up rating_thin_v_at] \
        [near [dict get $down rating_thin_v] 1.6 1e-3] [dict get $down rating_thin_v_at]
} -result {1 {xup.xlarge, drain-gate, 2 us} 1 {xdown.xlarge, drain-gate, 2 us}}

test worst-either-raw-order {the larger value wins whichever record holds it and whichever is given first} -body {
    write_raw [file join $deck early.raw] {low high} {{0 0 0} {1e-6 1.2 1.4} {2e-6 0 0}}
    write_raw [file join $deck late.raw] {high low} {{0 0 0} {1e-6 0.2 0.2} {3e-6 1.7 0.1} {4e-6 0 0}}
    set forward [ratings $deck xup early.raw late.raw]
    set backward [ratings $deck xup late.raw early.raw]
    list [near [dict get $forward rating_thin_v] 1.7 1e-3] [dict get $forward rating_thin_v_at] \
        [near [dict get $backward rating_thin_v] 1.7 1e-3] [dict get $backward rating_thin_v_at]
} -result {1 {xup.xlarge, drain-gate, 3 us} 1 {xup.xlarge, drain-gate, 3 us}}

# hierarchy

test hierarchy-devices {every mos device under two levels is found and no resistor is} -body {
    write_raw [file join $deck hier.raw] {in out vdd xhier.mid xhier.xstage.node i(vsupply)} \
        {{0 0 1.8 1.8 0 0 0} {1e-6 1.8 0 1.8 1.8 0 0} {2e-6 0 1.8 1.8 0 0 0}}
    dict get [ratings $deck xhier hier.raw] devices
} -result {3 devices of 1.8 V and 1 of 5 V under xhier}

test hierarchy-inner-net {a net inside a nested subcircuit is read as ngspice names it} -body {
    write_raw [file join $deck inner.raw] {in out vdd xhier.mid xhier.xstage.node} \
        {{0 0 1.8 1.8 0 0} {1e-6 0 1.8 1.8 0 7} {2e-6 0 1.8 1.8 0 0}}
    set found [ratings $deck xhier inner.raw]
    list [near [dict get $found rating_thick_drain_v] 7 1e-3] [dict get $found rating_thick_drain_v_at] \
        [near [dict get $found rating_thin_v] 1.8 1e-3]
} -result {1 {xhier.xstage.xsense, drain-source, 1 us} 1}

test hierarchy-ports {an extracted pfet two levels down sees the parent's nets through its ports} -body {
    write_raw [file join $deck ports.raw] {in out vdd xhier.mid xhier.xstage.node} \
        {{0 0 0 1.8 0 0} {1e-6 0 -0.5 1.8 0 0} {2e-6 0 0 1.8 0 0}}
    set found [ratings $deck xhier ports.raw]
    list [near [dict get $found rating_thin_v] 2.3 1e-3] [dict get $found rating_thin_v_at]
} -result {1 {xhier.xstage.x0, source-drain, 1 us}}

test hierarchy-first-level {a device of the first level sees the parent's net and its own} -body {
    write_raw [file join $deck first.raw] {in out vdd xhier.mid xhier.xstage.node} \
        {{0 0 0.9 1.8 0.9 0} {1e-6 -0.2 0.9 1.8 0.9 0} {2e-6 0 0.9 1.8 0.9 0}}
    set found [ratings $deck xhier first.raw]
    list [near [dict get $found rating_thin_v] 1.1 1e-3] [dict get $found rating_thin_v_at]
} -result {1 {xhier.xfirst, drain-gate, 1 us}}

test instance-params-keyword {an instance line with params: is expanded as ngspice expands it} -body {
    write_raw [file join $deck keyed.raw] {low high} {{0 0 0} {1e-6 1.0 2.3} {2e-6 0 0}}
    set found [ratings $deck xkeyed keyed.raw]
    list [dict get $found devices] [near [dict get $found rating_thin_v] 2.3 1e-3] [dict get $found rating_thin_v_at]
} -result {{2 devices of 1.8 V and 0 of 5 V under xkeyed} 1 {xkeyed.xsized.xm1, drain-gate, 1 us}}

# bad input must fail

test unknown-mos-model {a kit mos device of a kind without a rating fails} -body {
    write_raw [file join $deck native.raw] {low high} {{0 0 0} {1e-6 1.0 4.0} {2e-6 0 0}}
    ratings $deck xnative native.raw
} -match glob -result {failed: *sky130_fd_pr__nfet_05v0_nvt*}

test missing-raw {a raw file that is not there fails} -body {
    ratings $deck xthin_n none.raw
} -match glob -result {failed: *no raw file*none.raw}

test truncated-raw {a raw file cut short in its body fails} -body {
    set path [write_raw [file join $deck short.raw] {drain} {{0 0} {1e-6 2.3} {2e-6 0}}]
    set channel [open $path r+]
    chan truncate $channel [expr {[file size $path] - 8}]
    close $channel
    ratings $deck xthin_n short.raw
} -match glob -result {failed: *holds 40 bytes for 3 points of 2 variables}

test garbled-header {a header that counts more variables than it lists fails} -body {
    set path [write_raw [file join $deck garbled.raw] {drain} {{0 0} {1e-6 2.3}}]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string map {"No. Variables: 2" "No. Variables: 3"} $data]
    close $channel
    ratings $deck xthin_n garbled.raw
} -match glob -result {failed: *garbled header}

test no-binary-section {a raw file without its binary marker fails} -body {
    set channel [open [file join $deck ascii.raw] w]
    puts $channel "Title: * ratings test deck\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(drain)\tvoltage\nValues:\n0\t0\n\t0\n1\t1e-6\n\t2.3"
    close $channel
    ratings $deck xthin_n ascii.raw
} -match glob -result {failed: *no binary section}

test nan-sample {a sample that is no number fails} -body {
    write_raw [file join $deck nan.raw] {drain} {{0 0} {1e-6 NaN} {2e-6 0}}
    ratings $deck xthin_n nan.raw
} -match glob -result {failed: *non-numeric*}

test node-not-recorded {a device node absent from the record fails} -body {
    write_raw [file join $deck partial.raw] {drain vdd} {{0 0 1.8} {1e-6 1 1.8}}
    ratings $deck xthin_p partial.raw
} -match glob -result {failed: *node gate is not in the record}

test no-instance {an instance that is not at the top level fails} -body {
    ratings $deck xnone thin_n.raw
} -match glob -result {failed: *no instance xnone*}

test no-mos-device {an instance with no mos device under it fails} -body {
    ratings $deck xdivider thin_n.raw
} -match glob -result {failed: *no mos device under xdivider}

test no-raw-given {a call without a raw file fails, on the command line and in the procedure} -body {
    list [ratings $deck xthin_n] [catch {ratings::report $deck xthin_n {}} message] $message
} -match glob -result {{failed: usage:*} 1 {no raw file to judge}}

test missing-deck {a run folder without run.sp fails} -body {
    set folder [file join $scratch nodeck]
    file mkdir $folder
    file copy -force [file join $cases ratings_cells.spice] [file join $folder cells.spice]
    write_raw [file join $folder thin_n.raw] {drain} {{0 0} {1e-6 2.3}}
    ratings $folder xthin_n thin_n.raw
} -match glob -result {failed: *no netlist*run.sp}

file delete -force $scratch

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
puts "ratings: $passed passed, $failed failed"
cleanupTests
exit [expr {$failed > 0}]
