# real-number model of the channel: parameters from block simulations at the
# corner, the model run in Icarus, and its gain against the transistors
# usage: tclsh benches/model.tcl (from the project root, with the SIGNOFF_* variables set)
#        tclsh benches/model.tcl records RUN_DIRECTORY DOCUMENT RUN_NAME

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable frequency 3.5e6
    variable step 2e-9
    variable fit_low 1e6
    variable fit_high 7e6
    variable names {a0 p1_hz p2_hz beta ron_ohm cin_f noise_v_rthz offset_v vin_ref_v out_ref_v out_low_v out_high_v}

    # echo train: one transmit every 100 us for 1 ms, the echo window as the
    # channel bench places it after the pulse, quiet windows late in each period
    variable period 100e-6
    variable transmits 10
    variable echo_from 5.6e-6
    variable window 2e-6
    variable quiet_from 20e-6
    variable quiet_spacing 8e-6
    variable quiet_count 10
}

proc model::number {value where} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$where: '$value' is no number"
    }
    return $value
}

proc model::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

# fits

# two-pole fit of the open loop: A0 from the lowest frequency, then
# A0/A(jw) = 1 + a jw - b w^2 with a = 1/w1 + 1/w2 and b = 1/(w1 w2), least
# squares on the imaginary parts for a and on the real parts for b over the
# samples from low to high
proc model::fit_open_loop {frequencies reals imags low high} {
    if {[llength $frequencies] != [llength $reals] || [llength $frequencies] != [llength $imags]} {
        error "open-loop columns differ in length"
    }
    if {[llength $frequencies] < 3} {
        error "too few open-loop samples"
    }
    foreach list [list $frequencies $reals $imags] {
        foreach value $list {
            number $value "open-loop sample"
        }
    }
    set a0_real [lindex $reals 0]
    set a0_imag [lindex $imags 0]
    if {$a0_real <= 1.0} {
        error "open-loop gain at [lindex $frequencies 0] Hz is $a0_real, not a positive gain above 1"
    }
    if {abs($a0_imag) > 0.05 * $a0_real} {
        error "open-loop phase at [lindex $frequencies 0] Hz is too large for a low-frequency gain"
    }
    set a0 [expr {hypot($a0_real, $a0_imag)}]
    set pi [expr {acos(-1)}]
    set imag_numerator 0.0
    set imag_denominator 0.0
    set real_numerator 0.0
    set real_denominator 0.0
    set used 0
    foreach frequency $frequencies real $reals imag $imags {
        if {$frequency < $low || $frequency > $high} {
            continue
        }
        set omega [expr {2 * $pi * $frequency}]
        set magnitude [expr {$real * $real + $imag * $imag}]
        if {$magnitude == 0} {
            error "open-loop gain is zero at $frequency Hz"
        }
        set ratio_real [expr {$a0 * $real / $magnitude}]
        set ratio_imag [expr {-$a0 * $imag / $magnitude}]
        set imag_numerator [expr {$imag_numerator + $omega * $ratio_imag}]
        set imag_denominator [expr {$imag_denominator + $omega * $omega}]
        set real_numerator [expr {$real_numerator + $omega * $omega * (1 - $ratio_real)}]
        set real_denominator [expr {$real_denominator + $omega ** 4}]
        incr used
    }
    if {$used < 2} {
        error "fewer than two open-loop samples from $low to $high Hz"
    }
    set a [expr {$imag_numerator / $imag_denominator}]
    set b [expr {$real_numerator / $real_denominator}]
    set discriminant [expr {$a * $a - 4 * $b}]
    if {$a <= 0 || $b <= 0 || $discriminant < 0} {
        error "open loop does not fit two real poles (a $a, b $b)"
    }
    # 1/w1 and 1/w2 are the roots of t^2 - a t + b
    set slow [expr {($a + sqrt($discriminant)) / 2}]
    set fast [expr {($a - sqrt($discriminant)) / 2}]
    return [dict create a0 $a0 p1_hz [expr {1 / (2 * $pi * $slow)}] p2_hz [expr {1 / (2 * $pi * $fast)}]]
}

# largest distance of the fitted open loop from the samples over the fit band,
# as {dB degrees}
proc model::fit_residual {fit frequencies reals imags low high} {
    set a0 [dict get $fit a0]
    set worst_db 0.0
    set worst_deg 0.0
    foreach frequency $frequencies real $reals imag $imags {
        if {$frequency < $low || $frequency > $high} {
            continue
        }
        set x1 [expr {$frequency / [dict get $fit p1_hz]}]
        set x2 [expr {$frequency / [dict get $fit p2_hz]}]
        set fit_magnitude [expr {$a0 / hypot(1 - $x1 * $x2, $x1 + $x2)}]
        set fit_phase [expr {-atan2($x1 + $x2, 1 - $x1 * $x2)}]
        set distance_db [expr {20 * log10($fit_magnitude / hypot($real, $imag))}]
        set distance_deg [expr {180 / acos(-1) * ($fit_phase - atan2($imag, $real))}]
        set worst_db [expr {max($worst_db, abs($distance_db))}]
        set worst_deg [expr {max($worst_deg, abs($distance_deg))}]
    }
    return [list $worst_db $worst_deg]
}

# closed-loop gain at a frequency from the parameters alone, as {magnitude phase}
proc model::closed_loop {parameters frequency} {
    set pi [expr {acos(-1)}]
    set a0 [dict get $parameters a0]
    set beta [dict get $parameters beta]
    set x1 [expr {$frequency / [dict get $parameters p1_hz]}]
    set x2 [expr {$frequency / [dict get $parameters p2_hz]}]
    set x3 [expr {2 * $pi * $frequency * [dict get $parameters ron_ohm] * [dict get $parameters cin_f]}]
    # (1 + j x1)(1 + j x2) + a0 beta, then the input section 1 + j x3
    set real [expr {1 - $x1 * $x2 + $a0 * $beta}]
    set imag [expr {$x1 + $x2}]
    set total_real [expr {$real - $imag * $x3}]
    set total_imag [expr {$imag + $real * $x3}]
    set magnitude [expr {$a0 / hypot($total_real, $total_imag)}]
    return [list $magnitude [expr {-atan2($total_imag, $total_real)}]]
}

# capacitance at lna_in from lna_in/pad = 1/(1 + jw ron c)
proc model::input_capacitance {ratio_real ratio_imag ron frequency} {
    number $ratio_real "lna_in/pad"
    number $ratio_imag "lna_in/pad"
    if {$ron <= 0} {
        error "on-resistance $ron is not positive"
    }
    set magnitude [expr {$ratio_real * $ratio_real + $ratio_imag * $ratio_imag}]
    if {$magnitude == 0} {
        error "lna_in/pad is zero"
    }
    set inverse_imag [expr {-$ratio_imag / $magnitude}]
    set capacitance [expr {$inverse_imag / (2 * acos(-1) * $frequency * $ron)}]
    if {$capacitance < 0} {
        error "lna_in leads the pad, so no input capacitance fits"
    }
    return $capacitance
}

# the kit gives an on nfet_g5v0d10v5 negative thermal noise, so its own term is
# replaced by 4kT times its on-resistance wherever that is larger, as the noise
# bench does; the result is referred to the source in V/rtHz
proc model::input_noise {total switch gain ron temperature} {
    foreach value [list $total $switch $gain $ron $temperature] {
        number $value "noise"
    }
    if {$total <= 0 || $gain <= 0 || $ron <= 0} {
        error "noise total, gain or on-resistance is not positive"
    }
    set thermal [expr {4 * 1.380649e-23 * ($temperature + 273.15) * $ron * $gain * $gain}]
    set corrected [expr {$total - $switch + max($switch, $thermal)}]
    return [expr {sqrt($corrected) / $gain}]
}

# output limits from a dc sweep: the levels of out where the incremental gain
# has fallen to half its largest value, on either side of that largest value
proc model::limits {inputs outputs} {
    if {[llength $inputs] != [llength $outputs] || [llength $inputs] < 5} {
        error "the sweep has too few or ragged points"
    }
    set slopes {}
    for {set index 1} {$index < [llength $inputs]} {incr index} {
        set run [expr {[lindex $inputs $index] - [lindex $inputs $index-1]}]
        if {$run <= 0} {
            error "the sweep does not rise"
        }
        lappend slopes [expr {([lindex $outputs $index] - [lindex $outputs $index-1]) / $run}]
    }
    set peak [tcl::mathfunc::max {*}$slopes]
    if {$peak <= 0} {
        error "out does not rise with the input"
    }
    set top [lsearch -exact $slopes $peak]
    set low {}
    for {set index $top} {$index >= 0} {incr index -1} {
        if {[lindex $slopes $index] < $peak / 2} {
            set low [expr {([lindex $outputs $index] + [lindex $outputs $index+1]) / 2}]
            break
        }
    }
    set high {}
    for {set index $top} {$index < [llength $slopes]} {incr index} {
        if {[lindex $slopes $index] < $peak / 2} {
            set high [expr {([lindex $outputs $index] + [lindex $outputs $index+1]) / 2}]
            break
        }
    }
    if {$low eq {} || $high eq {}} {
        error "the sweep does not reach both output limits"
    }
    return [list $low $high]
}

# parameter file

proc model::write_parameters {path parameters} {
    variable names
    set channel [open $path w]
    foreach name $names {
        if {![dict exists $parameters $name]} {
            close $channel
            error "parameter $name missing"
        }
        puts $channel [format "%s = %.10g" $name [number [dict get $parameters $name] $name]]
    }
    close $channel
}

proc model::read_parameters {path} {
    variable names
    if {![file readable $path]} {
        error "no parameter file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set parameters [dict create]
    set row 0
    foreach line [split $text "\n"] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path, line $row: '$line' is no parameter"
        }
        if {$name ni $names} {
            error "$path, line $row: unknown parameter $name"
        }
        dict set parameters $name [number $value "$path, line $row"]
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "$path: parameter $name missing"
        }
    }
    return $parameters
}

# records

# model record: time, pad, out, input noise each line
proc model::read_record {path} {
    if {![file readable $path]} {
        error "no record $path"
    }
    set channel [open $path]
    set times {}
    set pads {}
    set outs {}
    set noises {}
    set row 0
    while {[gets $channel line] >= 0} {
        incr row
        if {[scan $line "%g %g %g %g%s" time pad out noise extra] != 4} {
            close $channel
            error "$path, line $row: '$line' is no record line"
        }
        lappend times $time
        lappend pads $pad
        lappend outs $out
        lappend noises $noise
    }
    close $channel
    if {$row < 2} {
        error "record $path is empty"
    }
    return [list $times $pads $outs $noises]
}

# gain at one frequency over a window of a record
proc model::tone_gain {times inputs outputs frequency from to} {
    lassign [measure::window $times $inputs $from $to] window_times window_inputs
    lassign [measure::window $times $outputs $from $to] - window_outputs
    set input [measure::tone $window_times $window_inputs $frequency]
    if {$input <= 0} {
        error "no input at $frequency Hz"
    }
    return [expr {[measure::tone $window_times $window_outputs $frequency] / $input}]
}

# echo SNR: the amplitude of the 3.5 MHz component of out in each echo window
# against the rms of that component over quiet windows of the same length;
# returns the SNR of each echo in dB
proc model::echo_snr {times outputs frequency echoes quiets length} {
    if {[llength $echoes] == 0 || [llength $quiets] < 2} {
        error "too few echo or quiet windows"
    }
    set sum 0.0
    foreach from $quiets {
        lassign [measure::window $times $outputs $from [expr {$from + $length}]] window_times window_outputs
        set amplitude [measure::tone $window_times $window_outputs $frequency]
        set sum [expr {$sum + $amplitude * $amplitude}]
    }
    set floor [expr {sqrt($sum / [llength $quiets])}]
    if {$floor <= 0} {
        error "the quiet windows hold no noise"
    }
    set snrs {}
    foreach from $echoes {
        lassign [measure::window $times $outputs $from [expr {$from + $length}]] window_times window_outputs
        lappend snrs [measure::db [expr {[measure::tone $window_times $window_outputs $frequency] / $floor}]]
    }
    return $snrs
}

# the lowest SNR of a list, as {index value}
proc model::worst {snrs} {
    if {[llength $snrs] == 0} {
        error "no echoes"
    }
    set worst {}
    set index 0
    foreach snr $snrs {
        number $snr "echo SNR"
        if {$worst eq {} || $snr < [lindex $worst 1]} {
            set worst [list $index $snr]
        }
        incr index
    }
    return $worst
}

# one-sided density at a frequency, averaged over segments of a record sampled
# every step, each segment's mean removed
proc model::density {values step frequency segment} {
    set count [expr {[llength $values] / $segment}]
    if {$count < 1} {
        error "record shorter than one segment"
    }
    set omega [expr {2 * acos(-1) * $frequency * $step}]
    set sum 0.0
    for {set index 0} {$index < $count} {incr index} {
        set part [lrange $values [expr {$index * $segment}] [expr {($index + 1) * $segment - 1}]]
        set mean [measure::mean $part]
        set real 0.0
        set imag 0.0
        set sample 0
        foreach value $part {
            set value [expr {$value - $mean}]
            set real [expr {$real + $value * cos($omega * $sample)}]
            set imag [expr {$imag - $value * sin($omega * $sample)}]
            incr sample
        }
        set sum [expr {$sum + 2 * $step * ($real * $real + $imag * $imag) / $segment}]
    }
    return [expr {sqrt($sum / $count)}]
}

# gain error against the straight line through the middle of a transfer:
# returns {gain largest_error_v} over the inputs from low to high
proc model::linearity {inputs outputs low high} {
    set xs {}
    set ys {}
    foreach input $inputs output $outputs {
        if {$input >= $low && $input <= $high} {
            lappend xs $input
            lappend ys $output
        }
    }
    if {[llength $xs] < 3} {
        error "too few points from $low to $high"
    }
    set mean_x [measure::mean $xs]
    set mean_y [measure::mean $ys]
    set numerator 0.0
    set denominator 0.0
    foreach x $xs y $ys {
        set numerator [expr {$numerator + ($x - $mean_x) * ($y - $mean_y)}]
        set denominator [expr {$denominator + ($x - $mean_x) ** 2}]
    }
    set gain [expr {$numerator / $denominator}]
    set worst 0.0
    foreach x $xs y $ys {
        set error [expr {abs($y - $mean_y - $gain * ($x - $mean_x))}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return [list $gain $worst]
}

# ngspice

proc model::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc model::run_ngspice {directory deck} {
    set current [pwd]
    cd $directory
    set status [catch {measure::run_ngspice $deck [file rootname $deck].log} results]
    cd $current
    if {$status} {
        error $results
    }
    return $results
}

proc model::result {results name} {
    if {![dict exists $results $name]} {
        error "no result $name"
    }
    return [number [dict get $results $name] "result $name"]
}

# a run deck: the corner's models and cells, then the plain deck from benches/
proc model::deck {directory name} {
    variable root
    set text "$name for the real-number model\n"
    append text ".include [environment SIGNOFF_HEADER]\n"
    append text ".include [environment SIGNOFF_NETLIST]\n"
    append text ".include [file join $root benches $name.sp]\n"
    append text ".end\n"
    write_file [file join $directory $name.sp] $text
    return $name.sp
}

# the pad less its mean over the quiet stretch before the echo, from 1.5 us
# after the transmit, once the clamp has let go, to 11 us, on the model's step
# with the transmit at sample 0
proc model::echo_shape {path pulse} {
    variable step
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set pads [measure::column $table v(pad)]
    if {[llength $times] < 2} {
        error "echo shape: [llength $times] samples"
    }
    set written [expr {[lindex $times 1] - [lindex $times 0]}]
    if {abs($written - $step) > 1e-3 * $step} {
        error "echo shape: samples $written s apart, not on the model's step of $step s"
    }
    set start [expr {$pulse + 1.5e-6}]
    set sum 0.0
    set count 0
    foreach time $times pad $pads {
        if {$time >= $pulse + 4.0e-6 && $time <= $pulse + 5.5e-6} {
            set sum [expr {$sum + $pad}]
            incr count
        }
    }
    if {$count == 0} {
        error "echo shape: no samples before the echo"
    }
    set baseline [expr {$sum / $count}]
    set shape {}
    foreach time $times pad $pads {
        if {$time < $pulse - 0.5 * $step} {
            continue
        }
        if {$time < $start} {
            lappend shape 0.0
        } else {
            lappend shape [expr {$pad - $baseline}]
        }
    }
    if {[llength $shape] < 1000} {
        error "echo shape has [llength $shape] samples"
    }
    return $shape
}

# icarus

proc model::compile {directory} {
    variable root
    set vvp [file join $directory model.vvp]
    if {[catch {exec iverilog -g2012 -Wall -o $vvp [file join $root model clampreceiver.sv] \
            [file join $root model model_bench.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    return $vvp
}

# vvp exits 1 on the model's $fatal
proc model::simulate {vvp parameters record arguments} {
    if {[catch {exec vvp -n $vvp +parameters=$parameters +record=$record {*}$arguments 2>@1} message]} {
        error "model run failed: $message"
    }
    if {![file exists $record]} {
        error "model run wrote no record: $message"
    }
}

proc model::steps {duration} {
    variable step
    return [expr {int(round($duration / $step))}]
}

# figures

proc model::figure {name value} {
    puts [format "%s = %.6g" $name [number $value $name]]
}

proc model::main {} {
    variable frequency
    variable fit_low
    variable fit_high
    variable period
    variable transmits
    variable echo_from
    variable window
    variable quiet_from
    variable quiet_spacing
    variable quiet_count
    set directory [environment SIGNOFF_DIR]
    set temperature [environment SIGNOFF_TEMP]
    environment SIGNOFF_VDD5

    # block simulations
    result [run_ngspice $directory [deck $directory model_loop]] finished
    set channel [run_ngspice $directory [deck $directory model_channel]]
    result $channel finished

    set table [measure::read_table [file join $directory loop.txt]]
    set samples [list [measure::column $table frequency] [measure::column $table gain_real] \
        [measure::column $table gain_imag]]
    set parameters [fit_open_loop {*}$samples $fit_low $fit_high]
    lassign [fit_residual $parameters {*}$samples $fit_low $fit_high] fit_db fit_deg
    set beta [lindex [measure::column $table ratio_real] 0]
    if {$beta <= 0 || $beta >= 1} {
        error "feedback ratio $beta is out of range"
    }
    dict set parameters beta $beta
    set ron [result $channel ron]
    dict set parameters ron_ohm $ron
    dict set parameters cin_f [input_capacitance [result $channel input_real] [result $channel input_imag] \
        $ron $frequency]
    dict set parameters noise_v_rthz [input_noise [result $channel noise_total] [measure::switch_noise [file join $directory model_noise.raw] 1] \
        [result $channel noise_gain] $ron $temperature]
    set a0 [dict get $parameters a0]
    set low_gain [expr {$a0 / (1 + $a0 * $beta)}]
    set vin_ref [result $channel vin_ref]
    set out_ref [result $channel out_ref]
    dict set parameters offset_v [expr {([result $channel out] - $out_ref) / $low_gain}]
    dict set parameters vin_ref_v $vin_ref
    dict set parameters out_ref_v $out_ref
    set sweep [measure::read_table [file join $directory sweep.txt]]
    lassign [limits [measure::column $sweep v-sweep] [measure::column $sweep v(out)]] out_low out_high
    dict set parameters out_low_v $out_low
    dict set parameters out_high_v $out_high
    set parameter_file [file join $directory model.params]
    write_parameters $parameter_file $parameters

    # echo shape at the pad of the channel with the element
    result [run_ngspice $directory [deck $directory model_element]] finished
    set shape [echo_shape [file join $directory element.txt] 3e-6]
    set shape_file [file join $directory echo_shape.txt]
    write_file $shape_file "[join $shape \n]\n"

    # model: a 3.5 MHz tone without noise, then the echo train with noise
    set vvp [compile $directory]
    set record [file join $directory tone.txt]
    simulate $vvp $parameter_file $record [list +mode=tone +steps=[steps 20e-6] +frequency=$frequency \
        +amplitude=0.005]
    lassign [read_record $record] times pads outs
    set model_gain [measure::db [tone_gain $times $pads $outs $frequency 10e-6 18e-6]]
    set transistor_gain [result $channel gain_db]
    lassign [closed_loop $parameters $frequency] transfer

    set record [file join $directory echoes.txt]
    simulate $vvp $parameter_file $record [list +mode=echo +steps=[steps [expr {$transmits * $period}]] \
        +shape=$shape_file +period=[steps $period]]
    lassign [read_record $record] times pads outs
    set echoes {}
    set quiets {}
    for {set index 0} {$index < $transmits} {incr index} {
        set start [expr {$index * $period}]
        lappend echoes [expr {$start + $echo_from}]
        for {set quiet 0} {$quiet < $quiet_count} {incr quiet} {
            lappend quiets [expr {$start + $quiet_from + $quiet * $quiet_spacing}]
        }
    }
    set snrs [echo_snr $times $outs $frequency $echoes $quiets $window]
    lassign [measure::window $times $pads $echo_from [expr {$echo_from + $window}]] window_times window_pads
    set echo_pad [measure::tone $window_times $window_pads $frequency]

    figure gain_error_db [expr {abs($model_gain - $transistor_gain)}]
    figure model_gain_db $model_gain
    figure transistor_gain_db $transistor_gain
    figure transfer_gain_db [measure::db $transfer]
    foreach name $model::names {
        figure $name [dict get $parameters $name]
    }
    figure open_loop_fit_db $fit_db
    figure open_loop_fit_deg $fit_deg
    figure gate5_v [result $channel gate5]
    figure echo_pad_mv [expr {1e3 * $echo_pad}]
    figure echo_snr_db [lindex [worst $snrs] 1]
    figure echoes [llength $snrs]
}

# long records on the model at one corner's parameters, written to a document:
# linearity of a slow ramp against that of the transistors' dc sweep, and the
# density of a long noise record against the .noise figure it was drawn from
proc model::records {run_directory document run} {
    variable frequency
    variable step
    set parameter_file [file join $run_directory model.params]
    set parameters [read_parameters $parameter_file]
    set directory [file normalize [file join $run_directory records]]
    file mkdir $directory
    set vvp [compile $directory]
    set failures 0
    set sections {}

    set a0 [dict get $parameters a0]
    set beta [dict get $parameters beta]
    set low_gain [expr {$a0 / (1 + $a0 * $beta)}]
    set vin_ref [dict get $parameters vin_ref_v]
    set out_ref [dict get $parameters out_ref_v]
    set out_low [dict get $parameters out_low_v]
    set out_high [dict get $parameters out_high_v]

    # linearity: the pad from 100 mV below to 200 mV above vin_ref over 400 us
    set status [catch {
        set record [file join $directory ramp.txt]
        simulate $vvp $parameter_file $record [list +mode=ramp +steps=[steps 400e-6] +decimate=10 \
            +low=[expr {$vin_ref - 0.1}] +high=[expr {$vin_ref + 0.2}]]
        lassign [read_record $record] times pads outs
        set inside_low [expr {$vin_ref + ($out_low - $out_ref) / $low_gain}]
        set inside_high [expr {$vin_ref + ($out_high - $out_ref) / $low_gain}]
        set margin [expr {0.02 * ($inside_high - $inside_low)}]
        lassign [linearity $pads $outs [expr {$inside_low + $margin}] [expr {$inside_high - $margin}]] \
            model_gain model_error
        set clipped_low [tcl::mathfunc::min {*}$outs]
        set clipped_high [tcl::mathfunc::max {*}$outs]
        set sweep [measure::read_table [file join $run_directory sweep.txt]]
        set levels [measure::column $sweep v-sweep]
        set sweep_outs [measure::column $sweep v(out)]
        set span_low [expr {$vin_ref + (0.3 - $out_ref) / $low_gain}]
        set span_high [expr {$vin_ref + (0.7 - $out_ref) / $low_gain}]
        lassign [linearity $levels $sweep_outs $span_low $span_high] sweep_gain sweep_error
        lassign [linearity $levels $sweep_outs [expr {$inside_low + $margin}] [expr {$inside_high - $margin}]] \
            - sweep_full_error
        set gain_error [expr {100 * ($model_gain / $low_gain - 1)}]
        set verdict [expr {abs($gain_error) <= 0.5 && $model_error <= 1e-3
            && abs($clipped_low - $out_low) < 1e-9 && abs($clipped_high - $out_high) < 1e-9 ? "met" : "failed"}]
        if {$verdict ne "met"} {
            incr failures
        }
        set text "The pad was ramped from 100 mV below to 200 mV above vin_ref over 400 us, without noise,\n"
        append text "and out was recorded every 20 ns. A straight line was fitted over the inputs that put out\n"
        append text "inside its limits, less 2 % of that span at either end. The transistors' dc sweep of the pad\n"
        append text "(bench model, channel with the extracted core at the same corner) is fitted the same way.\n\n"
        append text [table {quantity model transistors} [list \
            [list "gain over the span (V/V)" [format %.4f $model_gain] [format %.4f $sweep_gain]] \
            [list "largest distance from the line, inside the limits (mV)" [format %.3f [expr {1e3 * $model_error}]] \
                [format %.2f [expr {1e3 * $sweep_full_error}]]] \
            [list "largest distance from the line, out from 0.3 to 0.7 V (mV)" - [format %.3f [expr {1e3 * $sweep_error}]]] \
            [list "lowest and highest out (V)" [format "%.4f, %.4f" $clipped_low $clipped_high] \
                [format "%.4f, %.4f" [tcl::mathfunc::min {*}$sweep_outs] [tcl::mathfunc::max {*}$sweep_outs]]]]]
        append text "\nThe model's gain is [format %+.3f $gain_error] % from A0/(1 + A0 beta) = [format %.4f $low_gain],\n"
        append text "and it stops exactly at out_low_v and out_high_v. The check asks for 0.5 % and 1 mV: $verdict.\n"
        append text "The transistors' distance over the full span shows the compression that the model's hard limits\n"
        append text "leave out.\n"
    } message]
    if {$status} {
        incr failures
        set text "The ramp record failed: $message\n"
    }
    lappend sections "Linearity" $text

    # noise: 2^20 steps of the generator and of out with the pad at vin_ref
    set status [catch {
        set record [file join $directory noise.txt]
        set count [expr {1 << 20}]
        simulate $vvp $parameter_file $record [list +mode=noise +steps=$count]
        lassign [read_record $record] times pads outs noises
        set segment 1000
        set expected [dict get $parameters noise_v_rthz]
        set rows {}
        set worst 0.0
        foreach probe {1e6 2e6 3.5e6 5e6 7e6} {
            set density [density $noises $step $probe $segment]
            set ratio [measure::db [expr {$density / $expected}]]
            set worst [expr {max($worst, abs($ratio))}]
            lappend rows [list [format %.1f [expr {$probe / 1e6}]] [format %.3f [expr {1e9 * $density}]] \
                [format %+.2f $ratio]]
        }
        set out_density [density $outs $step $frequency $segment]
        set out_expected [expr {[lindex [closed_loop $parameters $frequency] 0] * $expected}]
        set out_ratio [measure::db [expr {$out_density / $out_expected}]]
        set verdict [expr {$worst <= 0.5 && abs($out_ratio) <= 0.5 ? "met" : "failed"}]
        if {$verdict ne "met"} {
            incr failures
        }
        set text "A record of 2^20 steps of 2 ns was taken with the pad at vin_ref. Its density was averaged over\n"
        append text "[expr {$count / $segment}] segments of 2 us, each with its mean removed, at frequencies that fit a whole\n"
        append text "number of cycles in a segment. The generator was drawn for [format %.3f [expr {1e9 * $expected}]] nV/rtHz,\n"
        append text "the channel's .noise figure at 3.5 MHz.\n\n"
        append text [table {"frequency (MHz)" "input noise (nV/rtHz)" "against .noise (dB)"} $rows]
        append text "\nAt out the density at 3.5 MHz is [format %.2f [expr {1e9 * $out_density}]] nV/rtHz, against\n"
        append text "[format %.2f [expr {1e9 * $out_expected}]] nV/rtHz from the closed-loop gain times the input density\n"
        append text "([format %+.2f $out_ratio] dB). The check asks for 0.5 dB at every frequency: $verdict.\n"
    } message]
    if {$status} {
        incr failures
        set text "The noise record failed: $message\n"
    }
    lappend sections "Noise generator" $text

    write_document $document $run $parameters $sections
    if {$failures > 0} {
        error "$failures record checks failed, written to $document"
    }
}

proc model::table {header rows} {
    return "[measure::rst_table $header $rows]\n"
}

proc model::write_document {document run parameters sections} {
    variable names
    set text ".. generated by tclsh benches/model.tcl records ($run); do not edit\n\n"
    append text "Real-number model of the channel\n"
    append text "================================\n\n"
    append text "model/clampreceiver.sv models the receive path as the switch's on-resistance into the\n"
    append text "capacitance at lna_in, followed by the amplifier's closed loop. The open loop is\n"
    append text "A(s) = A0 / ((1 + s/w1)(1 + s/w2)), and the closed loop H = A / (1 + A beta) is one second-order\n"
    append text "section. Both sections are bilinear transforms at a 2 ns step, warped to be exact at 3.5 MHz.\n"
    append text "White input noise is drawn with \$dist_normal from a fixed seed, with a variance of the density\n"
    append text "squared over twice the step. The input offset is added at the amplifier input, and out is\n"
    append text "limited to out_low_v and out_high_v. The model's input is the pad, whose waveform already\n"
    append text "carries the element's own capacitance, so the on-resistance works into the capacitance at\n"
    append text "lna_in (pair gates, clamp and wiring), a pole far above the band. The model describes the\n"
    append text "channel awake and trimmed. Standby, the wake from it, the start-up of the bias and the\n"
    append text "protection of the input in transmit are outside its scope, and are judged on transistors by\n"
    append text "their own benches.\n\n"
    append text "The model bench fits A0 at 10 kHz and w1, w2 by least squares on A0/A(jw) from 1 to 7 MHz,\n"
    append text "with the loop broken at inn for ac and closed for dc. beta is the feedback network's ratio at\n"
    append text "10 kHz, the on-resistance is taken at 1 kHz as the noise bench takes it, the input capacitance\n"
    append text "from lna_in/pad at 3.5 MHz, the input noise from .noise at 3.5 MHz with the noise bench's\n"
    append text "correction for the switch, and the output limits where the dc sweep's slope falls to half its peak.\n\n"
    append text "The bench then passes a 5 mV tone at 3.5 MHz through the model without noise and takes its gain\n"
    append text "over 10 to 18 us. gain_error_db is the distance of that gain from the transistors' pad-to-out\n"
    append text "gain at 3.5 MHz, simulated in the same bench as the ac bench does it (200 Ohm source, 10 pF).\n"
    append text "transfer_gain_db is the same gain from the parameters' transfer function, as a check of the\n"
    append text "discretisation.\n\n"
    append text "For echo_snr_db the model is fed a train of ten echoes, one every 100 us, with noise. The echo\n"
    append text "shape is the pad of the channel on transistors with the element and pulser models at the\n"
    append text "corner, driven as the channel bench drives it, less its mean from 4.0 to 5.5 us after the pulse\n"
    append text "and taken from 1.5 us after the pulse, once the clamp has let go. The SNR of an\n"
    append text "echo is the 3.5 MHz component of out over a 2 us window from 5.6 us after its transmit (the\n"
    append text "channel bench's echo window), against the rms of the same component over 100 quiet windows\n"
    append text "of 2 us, ten in each period from 20 us after the transmit. echo_snr_db is the lowest of the ten.\n\n"
    append text "Parameters\n----------\n\n"
    append text "The records below use these parameters, from the model bench at the run named in the first line\n"
    append text "(extracted lna_core, the other blocks as schematics).\n\n"
    set rows {}
    foreach name $names {
        lappend rows [list $name [format %.6g [dict get $parameters $name]]]
    }
    append text [table {parameter value} $rows]
    foreach {title body} $sections {
        append text "\n$title\n[string repeat - [string length $title]]\n\n$body"
    }
    write_file $document $text
}

if {[info script] eq $::argv0} {
    if {[lindex $argv 0] eq "records"} {
        set command [list model::records {*}[lrange $argv 1 end]]
    } else {
        set command model::main
    }
    if {[catch $command message]} {
        puts stderr "model: $message"
        exit 1
    }
}
