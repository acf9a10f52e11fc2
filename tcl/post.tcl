# ============================================================================
# post.tcl: figures from the testbenches' waveform files
# ============================================================================
# Usage: tclsh tcl/post.tcl BENCH [FOLDER]. FOLDER defaults to $SIGNOFF_DIR.
# Any missing or garbled file, or a figure that cannot be found, is an error
# and exits non-zero.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set carrier 22e3

# ----------------------------------------------------------------------------
# Start-up windows
# ----------------------------------------------------------------------------
# A channel stuck in a wrong state can look settled, so the final values
# must also lie where a running channel puts them.
set windows {
    vout_vcm   {-0.25 0.25}
    vin        {-1e-3 1e-3}
    preamp_cm  {0.35  0.95}
    vcm        {0.70  1.10}
}

proc final_value {times values span} {
    set end [lindex $times end]
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $end - $span} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    return [expr {$sum / $count}]
}

# VOUT is judged against VCM, every other name as it was saved.
proc window_values {data name} {
    if {$name ne "vout_vcm"} {
        return [dict get $data $name]
    }
    set values {}
    foreach out [dict get $data vout] reference [dict get $data vcm] {
        lappend values [expr {$out - $reference}]
    }
    return $values
}

proc check_windows {data names} {
    set times [dict get $data scale]
    set failed {}
    foreach name $names {
        set values [window_values $data $name]
        set final [final_value $times $values 1e-3]
        lassign [dict get $::windows $name] low high
        puts [format "final_%s = %.6g" $name $final]
        if {$final < $low || $final > $high} {
            lappend failed $name
        }
    }
    return $failed
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

proc post_thd {folder} {
    set data [measure::read_data [file join $folder thd.out] {vout vin}]
    set times [dict get $data scale]
    set to [lindex $times end]
    set from [expr {$to - 20.0 / $::carrier}]
    set out [lindex [measure::fourier $times [dict get $data vout] $::carrier 1 $from $to] 0]
    set in [lindex [measure::fourier $times [dict get $data vin] $::carrier 1 $from $to] 0]
    puts [format "thd_gain_db = %.6g" [expr {20.0 * log10($out / $in)}]]
    puts [format "thd_dbc = %.6g" [measure::thd_dbc $times [dict get $data vout] $::carrier $from $to]]
}

proc post_function {folder} {
    set data [measure::read_data [file join $folder function.out] {vout vin vcm gate_a gate_b}]
    set times [dict get $data scale]
    set to [lindex $times end]
    set from [expr {$to - 1e-3}]
    set out [lindex [measure::fourier $times [dict get $data vout] $::carrier 1 $from $to] 0]
    set in [lindex [measure::fourier $times [dict get $data vin] $::carrier 1 $from $to] 0]
    puts [format "final_gate_a = %.6g" [final_value $times [dict get $data gate_a] 1e-3]]
    puts [format "final_gate_b = %.6g" [final_value $times [dict get $data gate_b] 1e-3]]
    puts [format "gain_db = %.6g" [expr {20.0 * log10($out / $in)}]]
}

proc post_startup {folder} {
    set data [measure::read_data [file join $folder startup.out] {vout vcm vin preamp_cm gate_a gate_b}]
    set times [dict get $data scale]
    set failed [check_windows $data {vout_vcm vin preamp_cm}]
    set settle [measure::settle_time $times [dict get $data vout] 5e-3 25e-3 30e-3]
    if {[llength $failed] > 0} {
        # A channel that never started is reported as never settled.
        puts "stuck: final [join $failed {, }] outside the running window"
        set settle [lindex $times end]
    }
    puts [format "settle_ms = %.6g" [expr {1e3 * $settle}]]
}

proc post_bias_start {folder} {
    set data [measure::read_data [file join $folder bias_start.out] {preamp_cm vcm vout vin}]
    set times [dict get $data scale]
    set failed [check_windows $data {preamp_cm vcm vout_vcm vin}]
    set final [final_value $times [dict get $data preamp_cm] 1e-3]
    set settle [measure::settle_time $times [dict get $data preamp_cm] [expr {0.05 * $final}] \
        [expr {[lindex $times end] - 1e-3}] [lindex $times end]]
    if {[llength $failed] > 0} {
        puts "stuck: final [join $failed {, }] outside the running window"
        set settle [lindex $times end]
    }
    puts [format "settle_us = %.6g" [expr {1e6 * $settle}]]
}

proc post_loop {folder} {
    set data [measure::read_data [file join $folder loop.out] {returned injected}]
    set frequencies [dict get $data scale]
    set loop [measure::injection_loop [dict get $data returned] [dict get $data injected]]
    set margins [measure::loop_margins $frequencies $loop]
    puts [format "t0_db = %.6g" [measure::magnitude_at $frequencies $loop 0.1]]
    puts [format "fc_hz = %.6g" [dict get $margins fc]]
    puts [format "pm_deg = %.6g" [dict get $margins pm]]
}

# Crossover and margin of one Tian probe from its two runs, RUN1 and RUN2.
proc tian_margins {folder run1 run2} {
    set run1 [measure::read_data [file join $folder $run1] {v1 i1}]
    set run2 [measure::read_data [file join $folder $run2] {v2 i2}]
    if {[dict get $run1 scale] ne [dict get $run2 scale]} {
        error "the two probe runs have different frequencies"
    }
    set gain [measure::tian_loop [dict get $run1 v1] [dict get $run1 i1] \
        [dict get $run2 v2] [dict get $run2 i2]]
    return [measure::loop_margins [dict get $run1 scale] $gain]
}

proc post_stability {folder} {
    set margins {}
    foreach loop {gain mirror cm} {
        foreach setting {0 0.01 -0.01} {
            set found [tian_margins $folder ${loop}_run1_$setting ${loop}_run2_$setting]
            set label [string map {- minus . p} $setting]
            puts [format "fc_%s_%s_hz = %.6g" $loop $label [dict get $found fc]]
            puts [format "pm_%s_%s_deg = %.6g" $loop $label [dict get $found pm]]
            lappend margins [dict get $found pm]
        }
    }
    puts [format "pm_deg = %.6g" [measure::least $margins]]
}

proc post_bias_loops {folder} {
    set margins {}
    foreach loop {core replica} {
        set found [tian_margins $folder ${loop}_run1 ${loop}_run2]
        puts [format "fc_%s_hz = %.6g" $loop [dict get $found fc]]
        puts [format "pm_%s_deg = %.6g" $loop [dict get $found pm]]
        lappend margins [dict get $found pm]
    }
    puts [format "pm_deg = %.6g" [measure::least $margins]]
}

# The held value is read 5 ns before the track clock starts to fall, at the
# end of the track phase, so the charge injection of the bench's own gate
# stays out of it. Eight samples per period resolve harmonics 2 and 3
# only. The 4th lies at half the sample rate, and the 5th to 7th fold onto
# the 3rd to 1st, as they do in the converter.
proc post_sampled {folder {periods 8}} {
    set data [measure::read_data [file join $folder sampled.out] {held track vout vin gate_a gate_b}]
    set reference [measure::read_data [file join $folder reference.out] {vout}]
    set times [dict get $data scale]
    set clock [dict get $data track]
    set threshold [expr {0.5 * ([tcl::mathfunc::max {*}$clock] + [tcl::mathfunc::min {*}$clock])}]
    set samples [measure::held_samples $times $clock [dict get $data held] $threshold -6e-9]
    set count [expr {8 * $periods}]
    if {[llength $samples] < $count} {
        error "[llength $samples] held samples, fewer than the $count needed"
    }

    # last window inside both files
    set span [expr {$periods / $::carrier}]
    set end [expr {min([lindex $times end], [lindex [dict get $reference scale] end])}]
    set first [expr {[llength $samples] - $count}]
    while {$first >= 0 && [lindex $samples $first 0] + $span > $end} {
        incr first -1
    }
    if {$first < 0} {
        error "no $count held samples fit a window of $periods periods inside the data"
    }

    # gain and distortion of the held values
    set instants {}
    set held {}
    foreach sample [lrange $samples $first [expr {$first + $count - 1}]] {
        lassign $sample instant value
        lappend instants $instant
        lappend held $value
    }
    set from [lindex $instants 0]
    set to [expr {$from + $span}]
    set out [lindex [measure::sample_fourier $instants $held $::carrier 1] 0]
    set in [lindex [measure::fourier $times [dict get $data vin] $::carrier 1 $from $to] 0]
    puts [format "gain_db = %.6g" [expr {20.0 * log10($out / $in)}]]
    puts [format "thd_dbc = %.6g" [measure::sample_thd_dbc $instants $held $::carrier {2 3}]]

    # settling against the fixed load
    set reference_times [dict get $reference scale]
    set reference_vout [dict get $reference vout]
    set errors {}
    foreach instant $instants value $held {
        lappend errors [expr {$value - [measure::value_at $reference_times $reference_vout $instant]}]
    }
    set fixed [lindex [measure::fourier $reference_times $reference_vout $::carrier 1 $from $to] 0]
    puts [format "fixed_gain_db = %.6g" [expr {20.0 * log10($fixed / $in)}]]
    puts [format "settle_error_mv = %.6g" [expr {1e3 * abs([measure::largest_magnitude $errors])}]]

    # kickback depth and gate drift over the window
    set lowest {}
    set gates {gate_a {} gate_b {}}
    foreach time $times vout [dict get $data vout] gate_a [dict get $data gate_a] gate_b [dict get $data gate_b] {
        if {$time >= $from && $time <= $to} {
            if {$lowest eq {} || $vout < $lowest} {
                set lowest $vout
            }
            dict lappend gates gate_a $gate_a
            dict lappend gates gate_b $gate_b
        }
    }
    set drift 0.0
    foreach {name values} $gates {
        set swing [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
        set drift [expr {max($drift, $swing)}]
    }
    puts [format "vout_lowest_v = %.6g" $lowest]
    puts [format "gate_drift_uv = %.6g" [expr {1e6 * $drift}]]
}

# ----------------------------------------------------------------------------
# Recovery
# ----------------------------------------------------------------------------
# Event times of benches/recovery.sp, whole carrier periods from zero.
set recovery_events {
    vbr_up         12e-3
    vbr_down       23e-3
    bias_off       34e-3
    bias_on        39e-3
    carrier_on     50e-3
    overload_from  51e-3
    overload_to    56e-3
    stop           67e-3
}

# The bench's stimulus is read back from the data, so that a deck whose
# events moved fails here instead of judging the wrong span.
proc check_events {data events} {
    set times [dict get $data scale]
    set vbr [dict get $data vbr]
    set bias [dict get $data bias]
    set vin [dict get $data vin]
    set low [measure::mean $times $vbr [expr {[dict get $events vbr_up] - 1e-3}] [dict get $events vbr_up]]
    set high [measure::mean $times $vbr [expr {[dict get $events vbr_down] - 1e-3}] [dict get $events vbr_down]]
    set back [measure::mean $times $vbr [expr {[dict get $events bias_off] - 1e-3}] [dict get $events bias_off]]
    if {abs($high / $low - 1.05) > 0.005 || abs($back / $low - 1.0) > 0.001} {
        error "VBR reads $low, $high and $back V around its step, not a 5% step up and back"
    }
    set on [measure::mean $times $bias [expr {[dict get $events bias_off] - 1e-3}] [dict get $events bias_off]]
    set off [measure::mean $times $bias [expr {[dict get $events bias_on] - 1e-3}] [dict get $events bias_on]]
    if {$on < 0.3 || $off > 0.05} {
        error "IBIAS reads $on V before its loss and $off V during it"
    }
    set period [expr {1.0 / $::carrier}]
    set amplitudes {}
    foreach name {carrier_on overload_from overload_to} {
        set to [dict get $events $name]
        lappend amplitudes [lindex [measure::sine_fit $times $vin $::carrier [expr {$to - 10 * $period}] $to] 0]
    }
    lassign $amplitudes before small large
    if {$small <= 0 || abs($large / $small - 20.0) > 1.0 || $before > 0.01 * $small} {
        error "the carrier reads $before, $small and $large V before, at and in the overload, not off, then 1 to 20"
    }
}

# Names outside the running windows at the end of a span: a channel stuck
# in a wrong state can look settled.
proc stuck_names {data to} {
    set times [dict get $data scale]
    set stuck {}
    foreach name {vout_vcm vin preamp_cm} {
        set values [window_values $data $name]
        lassign [measure::slice $times $values [expr {$to - 1e-3}] $to] part_times part_values
        set final [measure::mean $part_times $part_values [lindex $part_times 0] [lindex $part_times end]]
        lassign [dict get $::windows $name] low high
        if {$final < $low || $final > $high} {
            lappend stuck $name
        }
    }
    return $stuck
}

# VOUT within 5 mV of its mean over the last millisecond before the next
# event, counted from the event. A stuck channel counts as never settled.
proc event_settle {data label from to} {
    lassign [measure::slice [dict get $data scale] [dict get $data vout] $from $to] times vout
    set settle [expr {[measure::settle_time $times $vout 5e-3 [expr {$to - 1e-3}] [lindex $times end]] - $from}]
    set stuck [stuck_names $data $to]
    if {[llength $stuck] > 0} {
        puts "stuck after $label: [join $stuck {, }] outside the running window"
        set settle [expr {$to - $from}]
    }
    return [expr {max($settle, 0.0)}]
}

# The VBR and IBIAS events run without a carrier, so VOUT settles as it is.
# The overload has the carrier on throughout. There the residual is settled
# as its mean over each carrier period, the DC that the balance loop acts
# on, within the 5 mV output band referred to the input. The carrier is
# judged by its gain over two-period windows against the gain before the
# overload. Both come from sine fits, since the carrier is resolved by the
# simulator's own time steps (about ten a period).
proc post_recovery {folder} {
    set events $::recovery_events
    set data [measure::read_data [file join $folder recovery.out] \
        {vout vcm vin preamp_cm vbr bias idd ibr gate_a gate_b}]
    set times [dict get $data scale]
    if {[lindex $times end] < [dict get $events stop] - 1e-9} {
        error "the data ends at [lindex $times end] s, before the bench's last event window"
    }
    check_events $data $events
    set period [expr {1.0 / $::carrier}]

    # VBR step up and back
    set up [event_settle $data "the VBR step up" [dict get $events vbr_up] [dict get $events vbr_down]]
    set down [event_settle $data "the VBR step down" [dict get $events vbr_down] [dict get $events bias_off]]
    puts [format "vbr_up_settle_ms = %.6g" [expr {1e3 * $up}]]
    puts [format "vbr_down_settle_ms = %.6g" [expr {1e3 * $down}]]
    puts [format "vbr_settle_ms = %.6g" [expr {1e3 * [measure::largest_magnitude [list $up $down]]}]]

    # IBIAS lost and restored
    set off_from [expr {[dict get $events bias_on] - 1e-3}]
    set on_from [expr {[dict get $events bias_off] - 1e-3}]
    foreach name {idd ibr} {
        set running($name) [measure::mean $times [dict get $data $name] $on_from [dict get $events bias_off]]
        set lost($name) [measure::mean $times [dict get $data $name] $off_from [dict get $events bias_on]]
    }
    puts [format "idd_running_ua = %.6g" [expr {1e6 * $running(idd)}]]
    puts [format "ibr_running_ua = %.6g" [expr {1e6 * $running(ibr)}]]
    puts [format "idd_bias_off_ua = %.6g" [expr {1e6 * $lost(idd)}]]
    puts [format "ibr_bias_off_ua = %.6g" [expr {1e6 * $lost(ibr)}]]
    puts [format "supply_bias_off_ua = %.6g" [expr {1e6 * ($lost(idd) + $lost(ibr))}]]
    set restart [event_settle $data "IBIAS returning" [dict get $events bias_on] [dict get $events carrier_on]]
    puts [format "bias_settle_ms = %.6g" [expr {1e3 * $restart}]]

    # reference before the overload
    set vout [dict get $data vout]
    set vin [dict get $data vin]
    set reference_to [dict get $events overload_from]
    set reference_from [expr {$reference_to - 11 * $period}]
    lassign [carrier_gain $times $vout $vin $reference_from $reference_to] reference residual
    set band [expr {5e-3 / pow(10.0, $reference / 20.0)}]
    puts [format "gain_reference_db = %.6g" $reference]
    puts [format "residual_reference_uv = %.6g" [expr {1e6 * $residual}]]
    puts [format "residual_band_uv = %.6g" [expr {1e6 * $band}]]

    # after the overload
    set from [dict get $events overload_to]
    set to [dict get $events stop]
    set outputs [measure::window_fits $times $vout $::carrier $from $to [expr {2 * $period}]]
    set inputs [measure::window_fits $times $vin $::carrier $from $to [expr {2 * $period}]]
    set gains {}
    set residuals {}
    foreach output $outputs input $inputs {
        lassign $output end out_amplitude
        lassign $input end in_amplitude in_mean
        if {$in_amplitude < 1e-6} {
            error "no carrier at the input in the window ending at $end s"
        }
        lappend gains [list $end [expr {20.0 * log10($out_amplitude / $in_amplitude)}]]
        lappend residuals [list $end $in_mean]
    }
    set final [lindex [carrier_gain $times $vout $vin [expr {$to - 22 * $period}] $to] 0]
    puts [format "gain_final_db = %.6g" $final]
    puts [format "overload_gain_error_db = %.6g" [expr {abs($final - $reference)}]]
    puts [format "overload_gain_ms = %.6g" [expr {1e3 * [measure::recovery_time $gains $reference 0.5 $from]}]]
    puts [format "overload_balance_ms = %.6g" [expr {1e3 * [measure::recovery_time $residuals $residual $band $from]}]]
}

# Carrier gain in dB of VOUT over Vin and the mean of Vin over a window.
proc carrier_gain {times vout vin from to} {
    lassign [measure::sine_fit $times $vout $::carrier $from $to] out
    lassign [measure::sine_fit $times $vin $::carrier $from $to] in phase mean
    if {$in < 1e-6} {
        error "no carrier at the input in $from to $to s"
    }
    return [list [expr {20.0 * log10($out / $in)}] $mean]
}

# ----------------------------------------------------------------------------
# Supply outage
# ----------------------------------------------------------------------------
# Event times of benches/outage.sp.
set outage_events {
    outage_from  12e-3
    outage_low   12.01e-3
    return_from  12.11e-3
    stop         42.11e-3
}

# VOUT within 5 mV of its final value, counted from the start of the
# supply's return. The channel must be running before the outage, and the
# supply must read full, then zero, then full again, or the record fails.
proc post_outage {folder} {
    set events $::outage_events
    set data [measure::read_data [file join $folder outage.out] \
        {vout vcm vin preamp_cm supply gate_a gate_b boost_n pdn}]
    set times [dict get $data scale]
    set return_from [dict get $events return_from]
    if {[lindex $times end] < [dict get $events stop] - 1e-9} {
        error "the data ends at [lindex $times end] s, before the bench's last event window"
    }

    set supply [dict get $data supply]
    set outage_from [dict get $events outage_from]
    set before [measure::mean $times $supply [expr {$outage_from - 1e-3}] $outage_from]
    set low [measure::mean $times $supply [dict get $events outage_low] $return_from]
    set after [measure::mean $times $supply [expr {[dict get $events stop] - 1e-3}] [dict get $events stop]]
    if {$before < 1.5 || $low > 0.01 || abs($after / $before - 1.0) > 0.001} {
        error "the supply reads $before, $low and $after V before, in and after the outage, not full, zero and full"
    }
    set stuck [stuck_names $data $outage_from]
    if {[llength $stuck] > 0} {
        error "[join $stuck {, }] outside the running window before the outage"
    }

    puts [format "boost_n_return_v = %.6g" [measure::value_at $times [dict get $data boost_n] $return_from]]
    set settle [event_settle $data "the supply's return" $return_from [dict get $events stop]]
    puts [format "settle_ms = %.6g" [expr {1e3 * $settle}]]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv bench folder
    if {$folder eq "" && [info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    }
    if {$bench eq "" || $folder eq "" || [info commands post_$bench] eq ""} {
        puts stderr "usage: tclsh post.tcl thd|sampled|function|startup|bias_start|loop|stability|bias_loops|recovery|outage FOLDER"
        exit 2
    }
    if {[catch {post_$bench $folder} message]} {
        puts stderr "post.tcl $bench: $message"
        exit 1
    }
}
