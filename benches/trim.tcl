# offset trim of the channel: trim_sar in d_cosim at 1.8 V and 27 C, then the
# found code re-measured across supply and temperature
# usage: tclsh benches/trim.tcl (from the project root, with the SIGNOFF_* variables set)

namespace eval trim {
    variable clock_ns 100
    variable stop_us 6
    variable pad_first 0.030
    variable pad_second 0.046
}

# offsets in mV from rows {out out_ref out_first out_second pad_first pad_second},
# out and out_ref with the input clamped, the two out values with the pad driven
# through 200 Ohm; returns the untrimmed offset and the largest trimmed |offset|
proc trim::summary {untrimmed trimmed} {
    if {[llength $trimmed] == 0} {
        error "no trimmed points"
    }
    set offsets {}
    foreach row [linsert $trimmed 0 $untrimmed] {
        if {[llength $row] != 6} {
            error "row '$row' does not have six values"
        }
        foreach value $row {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "row '$row': '$value' is no number"
            }
        }
        lassign $row out out_ref out_first out_second pad_first pad_second
        if {$pad_second == $pad_first} {
            error "row '$row': the two pad levels are equal"
        }
        set gain [expr {($out_second - $out_first) / ($pad_second - $pad_first)}]
        if {$gain < 1.0} {
            error "row '$row': closed-loop gain $gain is below 1"
        }
        lappend offsets [expr {1e3 * ($out - $out_ref) / $gain}]
    }
    set worst 0.0
    foreach offset [lrange $offsets 1 end] {
        if {abs($offset) > $worst} {
            set worst [expr {abs($offset)}]
        }
    }
    return [dict create offset_untrimmed_mv [lindex $offsets 0] offset_mv $worst]
}

proc trim::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

# the same devices in the same order in every deck, so that each deck draws
# the same mismatch sample; only sources and bridges differ
proc trim::circuit {} {
    set root [pwd]
    return [string map [list @HEADER@ [environment SIGNOFF_HEADER] \
        @NETLIST@ [environment SIGNOFF_NETLIST] @ROOT@ $root] {
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/clampreceiver.spice

vsupply vdd 0 {supply}
vdd5 vdd5 0 {vdd5}
iiref vdd iref 10u

* logic to the channel through kit gates
xbuffer4 trim_logic4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xbuffer3 trim_logic3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xbuffer2 trim_logic2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xbuffer1 trim_logic1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbuffer0 trim_logic0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xstrobe strobe_logic 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_1
xreceive rx_logic 0 0 vdd vdd rx_en sky130_fd_sc_hd__buf_1

xdut pad out rx_en trim4 trim3 trim2 trim1 trim0 cmp_clk cmp_out iref vdd vdd5 0 clampreceiver
cload out 0 10p

* channel to the logic
xdecision cmp_out 0 0 vdd vdd decision sky130_fd_sc_hd__buf_1
}]
}

proc trim::write_deck {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc trim::run_ngspice {deck log} {
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "ngspice reported '[string trim $line]' on $deck (see $log)"
        }
    }
    set results [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^result (\S+) (\S+)\s*$} $line -> name value]} {
            dict set results $name $value
        }
    }
    return $results
}

proc trim::result {results name} {
    if {![dict exists $results $name]} {
        error "no result $name"
    }
    set value [dict get $results $name]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
        error "result $name is '$value'"
    }
    return $value
}

# search deck: the sar runs from reset at 100 ns, each bit takes ten clocks
proc trim::search_deck {directory vvp} {
    variable clock_ns
    variable stop_us
    set half [expr {$clock_ns / 2.0}]
    set text "trim search with trim_sar in d_cosim\n"
    append text [circuit]
    append text [string map [list @VVP@ $vvp @HALF@ $half @PERIOD@ $clock_ns @STOP@ $stop_us] {
.param supply=1.8
.param pad_level=0.03
vpad pad_drive 0 {pad_level}
rpad pad_drive pad 200
vreceive rx_logic 0 0

* 10 MHz clock, reset and start from the tester
vclock clock_drive 0 pulse(0 {supply} @HALF@n 1n 1n {@HALF@n - 1n} @PERIOD@n)
vreset reset_drive 0 pwl(0 0 50n 0 51n {supply})
vstart start_drive 0 pwl(0 0 100n 0 101n {supply})
ainputs [clock_drive reset_drive start_drive decision] [clock_digital reset_digital start_digital decision_digital] logic_in
asar [clock_digital reset_digital start_digital decision_digital]
+ [trim_digital4 trim_digital3 trim_digital2 trim_digital1 trim_digital0 strobe_digital done_digital] sar
aoutputs [trim_digital4 trim_digital3 trim_digital2 trim_digital1 trim_digital0 strobe_digital done_digital]
+ [trim_logic4 trim_logic3 trim_logic2 trim_logic1 trim_logic0 strobe_logic done] logic_out
.model logic_in adc_bridge in_low=0.6 in_high=1.2
.model logic_out dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n
.model sar d_cosim simulation="ivlng" sim_args=["@VVP@"]

.control
set num_threads=1
option temp=27
save v(cmp_clk) v(cmp_out) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(out) v(xdut.xchannel.out_ref)
tran 1n @STOP@u
if length(time) < 10
  echo "error: the search transient did not run"
  quit 1
end
linearize v(cmp_clk) v(cmp_out) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(out) v(xdut.xchannel.out_ref)
set wr_singlescale
set wr_vecnames
wrdata search.txt v(cmp_clk) v(cmp_out) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(out) v(xdut.xchannel.out_ref)
echo "result finished 1"
.endc
.end
}]
    write_deck [file join $directory trim_search.sp] $text
}

# search table: returns the code, checking that the search finished and that
# cmp_out held each decision from the strobe until the sar read it
proc trim::read_search {path supply} {
    variable clock_ns
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set names [list {*}[string tolower [lindex $lines 0]]]
    set expected {time v(cmp_clk) v(cmp_out) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(out) v(xdut.xchannel.out_ref)}
    if {$names ne $expected} {
        error "search table has columns '$names'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $expected]} {
            error "search table row '$line' is ragged"
        }
        lappend rows $line
    }
    if {[llength $rows] < 100} {
        error "search table has [llength $rows] rows"
    }
    set threshold [expr {$supply / 2.0}]

    # strobes and the decision a clock after each strobe ends
    set strobes {}
    set previous 0
    foreach row $rows {
        set high [expr {[lindex $row 1] > $threshold}]
        if {$high && !$previous} {
            lappend strobes [lindex $row 0]
        }
        set previous $high
    }
    if {[llength $strobes] != 5} {
        error "[llength $strobes] comparator strobes, not 5"
    }
    set hold_errors 0
    set decisions {}
    foreach strobe $strobes {
        set latched [value_at $rows 2 [expr {$strobe + 0.9 * $clock_ns * 1e-9}]]
        set read [value_at $rows 2 [expr {$strobe + 1.95 * $clock_ns * 1e-9}]]
        if {($latched > $threshold) != ($read > $threshold)} {
            incr hold_errors
        }
        lappend decisions [expr {$read > $threshold}]
    }

    set last [lindex $rows end]
    if {[lindex $last 3] < $threshold} {
        error "done never rose"
    }
    set code 0
    foreach column {4 5 6 7 8} {
        set code [expr {2 * $code + ([lindex $last $column] > $threshold)}]
    }
    return [dict create code $code hold_errors $hold_errors decisions $decisions]
}

proc trim::value_at {rows column time} {
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            return [lindex $row $column]
        }
    }
    error "no sample at $time s"
}

# re-measure deck: the code held through the same kit gates, input clamped for
# out - out_ref, then receive with the pad at two levels for the gain
proc trim::measure_deck {directory code conditions} {
    variable pad_first
    variable pad_second
    set text "trim code re-measured across supply and temperature\n"
    append text [circuit]
    append text [string map [list @FIRST@ $pad_first @SECOND@ $pad_second] {
.param supply=1.8
.param code4=1 code3=0 code2=0 code1=0 code0=0
vpad pad_drive 0 pwl(0 @FIRST@ 3.5u @FIRST@ 3.51u @SECOND@)
rpad pad_drive pad 200
vreceive rx_logic 0 pwl(0 0 1.5u 0 1.501u {supply})
vcode4 trim_logic4 0 {code4 * supply}
vcode3 trim_logic3 0 {code3 * supply}
vcode2 trim_logic2 0 {code2 * supply}
vcode1 trim_logic1 0 {code1 * supply}
vcode0 trim_logic0 0 {code0 * supply}
vstrobe strobe_logic 0 0
rdecision decision 0 1meg

.control
set num_threads=1
save v(out) v(xdut.xchannel.out_ref) v(pad)
}]
    foreach {name supply temperature bits} $conditions {
        append text "\n* $name\n"
        append text "alterparam supply=$supply\n"
        foreach bit {4 3 2 1 0} value $bits {
            append text "alterparam code$bit=$value\n"
        }
        append text "reset\noption temp=$temperature\ntran 1n 5.5u\n"
        append text "meas tran out_clamped avg v(out) from=1.2u to=1.4u\n"
        append text "meas tran out_ref avg v(xdut.xchannel.out_ref) from=1.2u to=1.4u\n"
        append text "meas tran out_first avg v(out) from=3.3u to=3.45u\n"
        append text "meas tran out_second avg v(out) from=5.3u to=5.45u\n"
        append text "meas tran pad_first avg v(pad) from=3.3u to=3.45u\n"
        append text "meas tran pad_second avg v(pad) from=5.3u to=5.45u\n"
        foreach measure {out_clamped out_ref out_first out_second pad_first pad_second} {
            append text "echo \"result ${name}_$measure \$&$measure\"\n"
        }
        append text "destroy all\n"
    }
    append text ".endc\n.end\n"
    write_deck [file join $directory trim_measure.sp] $text
}

proc trim::bits {code} {
    set bits {}
    foreach bit {4 3 2 1 0} {
        lappend bits [expr {($code >> $bit) & 1}]
    }
    return $bits
}

proc trim::main {} {
    set directory [environment SIGNOFF_DIR]
    environment SIGNOFF_VDD5
    set root [pwd]

    # the sar, compiled for Icarus in the run folder
    set vvp [file join $directory trim_sar.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp [file join $root rtl trim_sar.sv]} message]} {
        error "iverilog failed: $message"
    }

    search_deck $directory $vvp
    set current [pwd]
    cd $directory
    set results [run_ngspice trim_search.sp trim_search.log]
    cd $current
    result $results finished
    set search [read_search [file join $directory search.txt] 1.8]
    set code [dict get $search code]

    # code 16 first, then the found code at nominal, the supply ends and the temperature ends
    set conditions [list \
        untrimmed 1.8 27 [bits 16] \
        nominal 1.8 27 [bits $code] \
        low_supply 1.62 27 [bits $code] \
        high_supply 1.98 27 [bits $code] \
        cold 1.8 0 [bits $code] \
        hot 1.8 85 [bits $code]]
    measure_deck $directory $code $conditions
    cd $directory
    set results [run_ngspice trim_measure.sp trim_measure.log]
    cd $current

    set rows [dict create]
    foreach {name supply temperature bits} $conditions {
        set row {}
        foreach measure {out_clamped out_ref out_first out_second pad_first pad_second} {
            lappend row [result $results ${name}_$measure]
        }
        dict set rows $name $row
    }
    set trimmed {}
    foreach name {low_supply high_supply cold hot} {
        lappend trimmed [dict get $rows $name]
    }
    set figures [summary [dict get $rows untrimmed] $trimmed]
    set nominal [summary [dict get $rows nominal] [list [dict get $rows nominal]]]

    puts "offset_mv = [format %.4f [dict get $figures offset_mv]]"
    puts "offset_untrimmed_mv = [format %.4f [dict get $figures offset_untrimmed_mv]]"
    puts "offset_nominal_mv = [format %.4f [dict get $nominal offset_untrimmed_mv]]"
    puts "trim_code = $code"
    puts "hold_errors = [dict get $search hold_errors]"
    if {[dict get $search hold_errors] > 0} {
        error "cmp_out did not hold its decision until the sar read it"
    }
}

if {[info script] eq $::argv0} {
    if {[catch {trim::main} message]} {
        puts stderr "trim: $message"
        exit 1
    }
}
