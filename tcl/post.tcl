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

proc check_windows {data names} {
    set times [dict get $data scale]
    set failed {}
    foreach name $names {
        if {$name eq "vout_vcm"} {
            set values {}
            foreach out [dict get $data vout] reference [dict get $data vcm] {
                lappend values [expr {$out - $reference}]
            }
        } else {
            set values [dict get $data $name]
        }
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
# Main
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv bench folder
    if {$folder eq "" && [info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    }
    if {$bench eq "" || $folder eq "" || [info commands post_$bench] eq ""} {
        puts stderr "usage: tclsh post.tcl thd|sampled|function|startup|bias_start|loop|stability|bias_loops FOLDER"
        exit 2
    }
    if {[catch {post_$bench $folder} message]} {
        puts stderr "post.tcl $bench: $message"
        exit 1
    }
}
