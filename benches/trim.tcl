# offset trim of the channel: trim_sar in d_cosim at 1.8 V and 27 C, then the
# found code re-measured at the four pairs of supply and temperature ends
# usage: tclsh benches/trim.tcl (from the project root, with the SIGNOFF_* variables set)

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval trim {
    variable clock_ns 100
    variable stop_us 6
    variable reset_ns 20
    variable release_ns 75
    variable start_ns 125
    variable pad_first 0.030
    variable pad_second 0.046

    # with an injected offset the search runs in receive, entered at 100 ns,
    # and starts once the clamp has opened and lna_in has settled
    variable injected_start_ns 2125
    variable injected_stop_us 8
}

# rows {out out_ref out_first out_second pad_first pad_second}: out and out_ref
# with the input clamped, the two out values with the pad driven through 200 Ohm
proc trim::check_row {row} {
    if {[llength $row] != 6} {
        error "row '$row' does not have six values"
    }
    foreach value $row {
        number $value "row '$row'"
    }
}

proc trim::number {value where} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$where: '$value' is no number"
    }
}

proc trim::gain {row} {
    check_row $row
    lassign $row out out_ref out_first out_second pad_first pad_second
    if {$pad_second == $pad_first} {
        error "row '$row': the two pad levels are equal"
    }
    set gain [expr {($out_second - $out_first) / ($pad_second - $pad_first)}]
    if {$gain < 1.0} {
        error "row '$row': closed-loop gain $gain is below 1"
    }
    return $gain
}

# input offset in mV, out - out_ref referred to the input by the row's own gain
proc trim::offset {row} {
    set gain [gain $row]
    lassign $row out out_ref
    return [expr {1e3 * ($out - $out_ref) / $gain}]
}

# the untrimmed offset and the largest trimmed |offset|
proc trim::summary {untrimmed trimmed} {
    if {[llength $trimmed] == 0} {
        error "no trimmed points"
    }
    set untrimmed_mv [offset $untrimmed]
    set worst 0.0
    foreach row $trimmed {
        set value [offset $row]
        if {abs($value) > $worst} {
            set worst [expr {abs($value)}]
        }
    }
    return [dict create offset_untrimmed_mv $untrimmed_mv offset_mv $worst]
}

# the DAC's reach at codes 0 and 31 from {out out_ref} pairs with the input clamped,
# less the offset at code 16 (the untrimmed row), referred to the input by the gain
# of the nominal row; the gain hardly moves with the code, so those two runs skip
# the pad steps
proc trim::span {nominal untrimmed low high} {
    set gain [gain $nominal]
    lassign $untrimmed centre_out centre_ref
    foreach value [list $centre_out $centre_ref] {
        number $value "untrimmed row '$untrimmed'"
    }
    set figures [dict create]
    foreach name {dac_span_low_mv dac_span_high_mv} pair [list $low $high] {
        if {[llength $pair] != 2} {
            error "span pair '$pair' does not have two values"
        }
        foreach value $pair {
            number $value "span pair '$pair'"
        }
        lassign $pair out out_ref
        dict set figures $name [expr {1e3 * (($out - $out_ref) - ($centre_out - $centre_ref)) / $gain}]
    }
    if {[dict get $figures dac_span_low_mv] >= [dict get $figures dac_span_high_mv]} {
        error "the offset at code 0 is not below the one at code 31: $figures"
    }
    return $figures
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
xbufferh trimh_logic 0 0 vdd vdd trimh sky130_fd_sc_hd__buf_1
xstrobe strobe_logic 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_1
xreceive rx_logic 0 0 vdd vdd rx_en sky130_fd_sc_hd__buf_1

* awake
rstby stby 0 100

xdut pad out rx_en stby trim4 trim3 trim2 trim1 trim0 trimh cmp_clk cmp_out iref vdd vdd5 0 clampreceiver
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

# pad source of the injected offset: vin_ref plus the offset, with a step for
# the gain if given. the pad follows vin_ref so that the offset stays put at
# the supply and temperature ends
proc trim::injected_pad {inject {step {}}} {
    set text "vstep pad_step 0 "
    if {$step eq {}} {
        append text "0\n"
    } else {
        append text "pwl(0 0 3.5u 0 3.51u $step)\n"
    }
    append text "bpad pad_drive 0 v = v(xdut.xchannel.vin_ref) + $inject + v(pad_step)\n"
    append text "rpad pad_drive pad 200\n"
    return $text
}

# search deck: each bit takes ten clocks after start; with an offset injected
# at the pad the search runs in receive
proc trim::search_deck {directory vvp {inject {}}} {
    variable clock_ns
    variable stop_us
    variable reset_ns
    variable release_ns
    variable start_ns
    variable injected_start_ns
    variable injected_stop_us
    set start $start_ns
    set stop $stop_us
    if {$inject ne {}} {
        set start $injected_start_ns
        set stop $injected_stop_us
    }
    set half [expr {$clock_ns / 2.0}]
    set text "trim search with trim_sar in d_cosim\n"
    append text [circuit]
    append text ".param supply=1.8\n"
    if {$inject eq {}} {
        append text "vpad pad_drive 0 0.03\nrpad pad_drive pad 200\nvreceive rx_logic 0 0\n"
    } else {
        append text [injected_pad $inject]
        append text "vreceive rx_logic 0 pwl(0 0 100n 0 101n {supply})\n"
    }
    append text [string map [list @VVP@ $vvp @HALF@ $half @PERIOD@ $clock_ns @STOP@ $stop \
        @RESET@ $reset_ns @RESET_END@ [expr {$reset_ns + 1}] \
        @RELEASE@ $release_ns @RELEASE_END@ [expr {$release_ns + 1}] \
        @START@ $start @START_END@ [expr {$start + 1}]] {

* 10 MHz clock, reset and start from the tester
* d_cosim starts every input at 0, so reset starts high to give the sar a
* falling edge; it is released between clock edges
vclock clock_drive 0 pulse(0 {supply} @HALF@n 1n 1n {@HALF@n - 1n} @PERIOD@n)
vreset reset_drive 0 pwl(0 {supply} @RESET@n {supply} @RESET_END@n 0 @RELEASE@n 0 @RELEASE_END@n {supply})
vstart start_drive 0 pwl(0 0 @START@n 0 @START_END@n {supply})

* no stored code: load low and the code at zero
vlow low_drive 0 0
ainputs [clock_drive reset_drive start_drive decision low_drive] [clock_digital reset_digital start_digital
+ decision_digital low_digital] logic_in
asar [clock_digital reset_digital start_digital low_digital low_digital low_digital low_digital low_digital
+ low_digital low_digital decision_digital]
+ [trim_digital4 trim_digital3 trim_digital2 trim_digital1 trim_digital0 trimh_digital strobe_digital done_digital] sar
aoutputs [trim_digital4 trim_digital3 trim_digital2 trim_digital1 trim_digital0 trimh_digital strobe_digital
+ done_digital] [trim_logic4 trim_logic3 trim_logic2 trim_logic1 trim_logic0 trimh_logic strobe_logic done] logic_out
* one threshold and no unknown band: a time point inside an edge would give an unknown, and
* 0 to x to 1 is two rising edges for the sar
.model logic_in adc_bridge in_low=0.9 in_high=0.9
.model logic_out dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n
.model sar d_cosim simulation="ivlng" sim_args=["@VVP@"]

.control
set num_threads=1
option temp=27
save v(cmp_clk) v(cmp_out) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(trimh) v(out)
+ v(xdut.xchannel.out_ref)
tran 1n @STOP@u
if length(time) < 10
  echo "error: the search transient did not run"
  quit 1
end
linearize v(cmp_clk) v(cmp_out) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(trimh) v(out)
+ v(xdut.xchannel.out_ref)
set wr_singlescale
set wr_vecnames
wrdata search.txt v(cmp_clk) v(cmp_out) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(trimh) v(out)
+ v(xdut.xchannel.out_ref)
echo "result finished 1"
.endc
.end
}]
    write_deck [file join $directory trim_search.sp] $text
}

# search table: returns the code and trimh, checking that the outputs held
# their reset values until start, that the search finished with trimh high and
# that cmp_out held each decision from the strobe until the sar read it
proc trim::read_search {path supply {start_ns 125}} {
    variable clock_ns
    variable reset_ns
    if {![file readable $path]} {
        error "no search table $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set names [list {*}[string tolower [lindex $lines 0]]]
    set expected [list time v(cmp_clk) v(cmp_out) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(trimh) \
        v(out) v(xdut.xchannel.out_ref)]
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

    # reset values from 10 ns after reset until the first clock rise with start high
    set half_period [expr {$clock_ns / 2.0}]
    set first_edge [expr {$half_period + $clock_ns * ceil(($start_ns - $half_period) / double($clock_ns))}]
    set from [expr {($reset_ns + 10) * 1e-9}]
    set to [expr {$first_edge * 1e-9}]
    set checked 0
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $from || $time > $to} {
            continue
        }
        incr checked
        set trim {}
        foreach column {4 5 6 7 8} {
            append trim [expr {[lindex $row $column] > $threshold}]
        }
        set half [expr {[lindex $row 9] > $threshold}]
        set strobe [expr {[lindex $row 1] > $threshold}]
        set done [expr {[lindex $row 3] > $threshold}]
        if {$trim ne "10000" || $half || $strobe || $done} {
            error "before start at $time s: trim $trim, trimh $half, cmp_clk $strobe, done $done,\
                not the reset values 10000, 0, 0, 0"
        }
    }
    if {$checked < 2} {
        error "search table has no rows between reset and start"
    }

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
    if {[lindex $last 9] < $threshold} {
        error "trimh is low once done"
    }
    set code 0
    foreach column {4 5 6 7 8} {
        set code [expr {2 * $code + ([lindex $last $column] > $threshold)}]
    }
    return [dict create code $code half 1 hold_errors $hold_errors decisions $decisions]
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
# out - out_ref, then receive with the pad at two levels for the gain; the
# span runs stop before receive. with an injected offset, out - out_ref is
# taken in receive with the pad at vin_ref plus the offset
proc trim::measure_deck {directory conditions spans {inject {}}} {
    variable pad_first
    variable pad_second
    set text "trim code re-measured at the supply and temperature ends\n"
    append text [circuit]
    append text ".param supply=1.8\n"
    if {$inject eq {}} {
        append text "vpad pad_drive 0 pwl(0 $pad_first 3.5u $pad_first 3.51u $pad_second)\nrpad pad_drive pad 200\n"
        set offset_measures {out_clamped out_ref}
    } else {
        append text [injected_pad $inject [expr {$pad_second - $pad_first}]]
        set offset_measures {out_received out_ref_received}
    }
    append text {.param code4=1 code3=0 code2=0 code1=0 code0=0 codeh=0
vreceive rx_logic 0 pwl(0 0 1.5u 0 1.501u {supply})
vcode4 trim_logic4 0 {code4 * supply}
vcode3 trim_logic3 0 {code3 * supply}
vcode2 trim_logic2 0 {code2 * supply}
vcode1 trim_logic1 0 {code1 * supply}
vcode0 trim_logic0 0 {code0 * supply}
vcodeh trimh_logic 0 {codeh * supply}
vstrobe strobe_logic 0 0
rdecision decision 0 1meg

.control
set num_threads=1
save v(out) v(xdut.xchannel.out_ref) v(pad)
}
    set runs {}
    foreach {name supply temperature bits} $conditions {
        lappend runs $name $supply $temperature $bits 5.5u \
            [list {*}$offset_measures out_first out_second pad_first pad_second]
    }
    foreach {name bits} $spans {
        lappend runs $name 1.8 27 $bits 1.45u {out_clamped out_ref}
    }
    foreach {name supply temperature bits stop measures} $runs {
        append text "\n* $name\n"
        append text "alterparam supply=$supply\n"
        foreach bit {4 3 2 1 0 h} value $bits {
            append text "alterparam code$bit=$value\n"
        }
        append text "reset\noption temp=$temperature\ntran 1n $stop\n"
        foreach measure $measures {
            append text [dict get {
                out_clamped "meas tran out_clamped avg v(out) from=1.2u to=1.4u"
                out_ref "meas tran out_ref avg v(xdut.xchannel.out_ref) from=1.2u to=1.4u"
                out_received "meas tran out_received avg v(out) from=3.3u to=3.45u"
                out_ref_received "meas tran out_ref_received avg v(xdut.xchannel.out_ref) from=3.3u to=3.45u"
                out_first "meas tran out_first avg v(out) from=3.3u to=3.45u"
                out_second "meas tran out_second avg v(out) from=5.3u to=5.45u"
                pad_first "meas tran pad_first avg v(pad) from=3.3u to=3.45u"
                pad_second "meas tran pad_second avg v(pad) from=5.3u to=5.45u"
            } $measure]\n
        }
        foreach measure $measures {
            append text "echo \"result ${name}_$measure \$&$measure\"\n"
        }
        append text "destroy all\n"
    }
    append text ".endc\n.end\n"
    write_deck [file join $directory trim_measure.sp] $text
}

# trim4 to trim0, then trimh
proc trim::bits {code half} {
    set bits {}
    foreach bit {4 3 2 1 0} {
        lappend bits [expr {($code >> $bit) & 1}]
    }
    lappend bits $half
    return $bits
}

# an input offset in V from the parameter inject_uv, which only the swept runs
# of make mismatch set; none otherwise
proc trim::injection {} {
    global env
    if {![info exists env(SIGNOFF_INJECT_UV)]} {
        return {}
    }
    set value $env(SIGNOFF_INJECT_UV)
    number $value "SIGNOFF_INJECT_UV"
    return [expr {$value * 1e-6}]
}

proc trim::main {} {
    variable start_ns
    variable injected_start_ns
    set directory [environment SIGNOFF_DIR]
    environment SIGNOFF_VDD5
    set root [pwd]
    set inject [injection]

    # the sar, compiled for Icarus in the run folder
    set vvp [file join $directory trim_sar.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp [file join $root rtl trim_sar.sv]} message]} {
        error "iverilog failed: $message"
    }

    search_deck $directory $vvp $inject
    set current [pwd]
    cd $directory
    set results [measure::run_ngspice trim_search.sp trim_search.log]
    cd $current
    result $results finished
    set start [expr {$inject eq {} ? $start_ns : $injected_start_ns}]
    set search [read_search [file join $directory search.txt] 1.8 $start]
    set code [dict get $search code]
    set half [dict get $search half]

    # code 16 with trimh low first, then the found code at nominal and at each
    # pair of supply and temperature ends; vdd5 stays at the corner's value
    set conditions [list \
        untrimmed 1.8 27 [bits 16 0] \
        nominal 1.8 27 [bits $code $half] \
        low_cold 1.62 0 [bits $code $half] \
        low_hot 1.62 85 [bits $code $half] \
        high_cold 1.98 0 [bits $code $half] \
        high_hot 1.98 85 [bits $code $half]]
    # the DAC's reach is taken with the input clamped, so not with an injected offset
    set spans [list span_low [bits 0 0] span_high [bits 31 0]]
    set offset_measures {out_clamped out_ref}
    if {$inject ne {}} {
        set spans {}
        set offset_measures {out_received out_ref_received}
    }
    measure_deck $directory $conditions $spans $inject
    cd $directory
    set results [measure::run_ngspice trim_measure.sp trim_measure.log]
    cd $current

    set rows [dict create]
    foreach {name supply temperature bits} $conditions {
        set row {}
        foreach measure [list {*}$offset_measures out_first out_second pad_first pad_second] {
            lappend row [result $results ${name}_$measure]
        }
        dict set rows $name $row
    }
    foreach {name bits} $spans {
        set pair {}
        foreach measure {out_clamped out_ref} {
            lappend pair [result $results ${name}_$measure]
        }
        dict set rows $name $pair
    }
    set trimmed {}
    foreach name {low_cold low_hot high_cold high_hot} {
        lappend trimmed [dict get $rows $name]
    }
    set figures [summary [dict get $rows untrimmed] $trimmed]
    set nominal [offset [dict get $rows nominal]]

    puts "offset_mv = [format %.4f [dict get $figures offset_mv]]"
    puts "offset_untrimmed_mv = [format %.4f [dict get $figures offset_untrimmed_mv]]"
    puts "offset_nominal_mv = [format %.4f $nominal]"
    if {$inject eq {}} {
        set span [span [dict get $rows nominal] [dict get $rows untrimmed] [dict get $rows span_low] \
            [dict get $rows span_high]]
        puts "dac_span_low_mv = [format %.4f [dict get $span dac_span_low_mv]]"
        puts "dac_span_high_mv = [format %.4f [dict get $span dac_span_high_mv]]"
    } else {
        puts "injected_mv = [format %.4f [expr {1e3 * $inject}]]"
    }
    puts "trim_code = $code"
    puts "trim_half = $half"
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
