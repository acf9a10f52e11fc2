# ============================================================================
# measure.test: known-answer tests of the testbench measurements
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl measure.tcl]
set pi [expr {acos(-1.0)}]
set scratch [makeDirectory measure_scratch]

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Uniform samples of a sum of harmonics of f0: {k amplitude phase_degrees}.
proc harmonic_signal {f0 components from to count} {
    set times {}
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$from + ($to - $from) * $index / double($count)}]
        set value 0.0
        foreach component $components {
            lassign $component k amplitude phase
            set value [expr {$value + $amplitude * cos(2.0 * $::pi * $k * $f0 * $time + $phase * $::pi / 180.0)}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# Value at one time of the same sum of harmonics.
proc harmonic_value {f0 components time} {
    set value 0.0
    foreach component $components {
        lassign $component k amplitude phase
        set value [expr {$value + $amplitude * cos(2.0 * $::pi * $k * $f0 * $time + $phase * $::pi / 180.0)}]
    }
    return $value
}

# Two-pole loop T = T0 / ((1 + j f/f1) (1 + j f/f2)) on a log grid.
proc two_pole_loop {gain pole1 pole2 {sign 1}} {
    set frequencies {}
    set loop {}
    for {set step 0} {$step <= 300} {incr step} {
        set frequency [expr {10 ** (1 + $step / 50.0)}]
        set re [expr {1.0 - $frequency * $frequency / ($pole1 * $pole2)}]
        set im [expr {$frequency / $pole1 + $frequency / $pole2}]
        set norm [expr {$re * $re + $im * $im}]
        lappend frequencies $frequency
        lappend loop [list [expr {$sign * $gain * $re / $norm}] [expr {-$sign * $gain * $im / $norm}]]
    }
    return [list $frequencies $loop]
}

# Crossover and phase margin of the same loop, solved by bisection.
proc two_pole_answer {gain pole1 pole2} {
    set low 1.0
    set high 1e9
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / sqrt((1 + ($middle / $pole1) ** 2) * (1 + ($middle / $pole2) ** 2))}]
        if {$magnitude > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set margin [expr {180.0 - (atan($low / $pole1) + atan($low / $pole2)) * 180.0 / $::pi}]
    return [list $low $margin]
}

# Sample-and-hold files as the sampled bench writes them, 8 samples per
# period of f0. The track clock is high from 0.2 to 0.5 of each sample
# period, the capacitor holds until 0.8 and is then reset. The capacitor
# lags the output by a settling error while it tracks and takes a 20 mV
# step of charge injection when the gate opens. The gates step halfway
# through, and VOUT dips at the start of the listed track phases.
proc sample_and_hold_files {folder f0 components input lag periods {gate_steps {0 0}} {dips {}}} {
    set period [expr {1.0 / (8 * $f0)}]
    set step [expr {$period / 100}]
    set sampled [open [file join $folder sampled.out] w]
    set reference [open [file join $folder reference.out] w]
    puts $sampled " time held track vout vin gate_a gate_b"
    puts $reference " time vout"
    set held 0.0
    for {set index 0} {$index <= 800 * $periods} {incr index} {
        set time [expr {$index * $step}]
        set phase [expr {($index % 100) / 100.0}]
        set vout [harmonic_value $f0 $components $time]
        set vin [expr {$input * cos(2.0 * $::pi * $f0 * $time)}]
        set loaded $vout
        if {$phase == 0.21 && [dict exists $dips [expr {$index / 100}]]} {
            set loaded [dict get $dips [expr {$index / 100}]]
        }
        set gate_a 0.7
        set gate_b 0.88
        if {$index >= 400 * $periods} {
            set gate_a [expr {$gate_a + [lindex $gate_steps 0]}]
            set gate_b [expr {$gate_b + [lindex $gate_steps 1]}]
        }
        if {$phase >= 0.21 && $phase <= 0.49} {
            set clock 1.8
        } elseif {$phase == 0.2 || $phase == 0.5} {
            set clock 0.9
        } else {
            set clock 0.0
        }
        if {$phase > 0.2 && $phase <= 0.5} {
            set held [expr {$vout + $lag}]
        } elseif {$phase == 0.51} {
            set held [expr {$held + 0.02}]
        } elseif {$phase >= 0.8} {
            set held 0.0
        }
        puts $sampled [format " %.12e %.9e %.3f %.9e %.9e %.9e %.9e" $time $held $clock $loaded $vin $gate_a $gate_b]
        puts $reference [format " %.12e %.9e" $time $vout]
    }
    close $sampled
    close $reference
}

# Runs the sampled post-processing on a folder and returns its figures.
proc post_sampled_figures {folder} {
    set output [exec tclsh [file join $::here .. tcl post.tcl] sampled $folder]
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

# Waveform file as the recovery bench writes it, with known answers. VOUT
# settles exponentially after each VBR edge ({amplitude tau} in V and s)
# and after IBIAS returns, the residual decays after the overload, and the
# carrier gain recovers as 200 * final * (1 - 0.5 exp(-t / 2 ms)).
proc recovery_file {folder {step 0.05} {up {0.05 1e-3}} {down {-0.03 2e-3}} {final 0.98}} {
    set channel [open [file join $folder recovery.out] w]
    puts $channel " time vout vcm vin preamp_cm vbr bias idd ibr gate_a gate_b"
    set base 0.815
    set time 0.0
    while {$time <= 67e-3 + 1e-12} {
        set vbr 1.8
        set bias 0.98
        set idd 120e-6
        set ibr 50e-6
        set vout $base
        set residual 30e-6
        set carrier 0.0
        set gain 200.0
        if {$time >= 12e-3 && $time < 23e-3} {
            set vbr [expr {1.8 * (1 + $step)}]
            lassign $up amplitude tau
            set vout [expr {$base + $amplitude * exp(-($time - 12e-3) / $tau)}]
        } elseif {$time >= 23e-3 && $time < 34e-3} {
            lassign $down amplitude tau
            set vout [expr {$base + $amplitude * exp(-($time - 23e-3) / $tau)}]
        } elseif {$time >= 34e-3 && $time < 39e-3} {
            set bias 0.0
            set idd 5e-6
            set ibr 30e-6
            set vout 0.3
        } elseif {$time >= 39e-3 && $time < 50e-3} {
            set vout [expr {$base + (0.3 - $base) * exp(-($time - 39e-3) / 1.5e-3)}]
        } elseif {$time >= 50e-3} {
            set carrier [expr {($time >= 51e-3 && $time < 56e-3 ? 20e-3 : 1e-3) * sin(2.0 * $::pi * 22e3 * $time)}]
            if {$time >= 56e-3} {
                set residual [expr {30e-6 + 200e-6 * exp(-($time - 56e-3) / 1e-3)}]
                set gain [expr {200.0 * $final * (1 - 0.5 * exp(-($time - 56e-3) / 2e-3))}]
            }
            set vout [expr {$base + $gain * $carrier}]
        }
        puts $channel [format " %.12e %.9e 0.81 %.9e 0.557 %.9e %.3f %.9e %.9e 0.7 0.88" \
            $time $vout [expr {$residual + $carrier}] $vbr $bias $idd $ibr]
        set time [expr {$time < 50e-3 - 1e-12 ? $time + 20e-6 : $time + 1e-6}]
    }
    close $channel
}

# Runs a post-processing step on a folder and returns its figures.
proc post_figures {bench folder} {
    set output [exec tclsh [file join $::here .. tcl post.tcl] $bench $folder]
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

test read-1 {real and complex columns are read by name} -body {
    set path [write_file good.out " frequency t t vout\n 1e1 1.0 -0.5 0.25\n 1e2 0.5 -0.25 0.125\n"]
    set data [measure::read_data $path {t vout}]
    list [dict get $data scale] [dict get $data t] [dict get $data vout]
} -result {{1e1 1e2} {{1.0 -0.5} {0.5 -0.25}} {0.25 0.125}}

test read-2 {a missing file fails} -body {
    measure::read_data [file join $scratch absent.out] {vout}
} -returnCodes error -match glob -result {no data file*}

test read-3 {a garbled row fails} -body {
    set path [write_file garbled.out " time vout\n 0 1.0\n 1e-6 nan\n 2e-6 1.0\n"]
    measure::read_data $path {vout}
} -returnCodes error -match glob -result {*not a number}

test read-4 {a cut row fails} -body {
    set path [write_file cut.out " time vout\n 0 1.0\n 1e-6\n 2e-6 1.0\n"]
    measure::read_data $path {vout}
} -returnCodes error -match glob -result {*has 1 fields*}

test read-5 {a missing column fails} -body {
    set path [write_file other.out " time vin\n 0 1.0\n 1e-6 1.0\n 2e-6 1.0\n"]
    measure::read_data $path {vout}
} -returnCodes error -match glob -result {*no column vout*}

# ----------------------------------------------------------------------------
# Fourier components and distortion
# ----------------------------------------------------------------------------

test fourier-1 {amplitude and phase of a known fundamental} -body {
    lassign [harmonic_signal 22e3 {{1 0.3 -90} {2 0.003 0}} 0 [expr {20 / 22e3}] 4000] times values
    lassign [measure::fourier $times $values 22e3 1 0 [expr {20 / 22e3}]] amplitude phase
    list [format %.5f $amplitude] [format %.2f $phase]
} -result {0.30000 -90.00}

test fourier-3 {a DC level on a grid that misses the window edges does not leak} -body {
    lassign [harmonic_signal 22e3 {{1 0.4 0} {0 0.9 0}} 0 1.4e-3 7001] times values
    set from [expr {1.4e-3 - 20 / 22e3}]
    list [format %.5f [lindex [measure::fourier $times $values 22e3 1 $from 1.4e-3] 0]] \
        [expr {[lindex [measure::fourier $times $values 22e3 3 $from 1.4e-3] 0] < 2e-6}]
} -result {0.40000 1}

test fourier-2 {a window that the data does not cover fails} -body {
    lassign [harmonic_signal 22e3 {{1 1 0}} 0 1e-3 1000] times values
    measure::fourier $times $values 22e3 1 0 2e-3
} -returnCodes error -match glob -result {*does not cover*}

test thd-1 {THD of known second and third harmonics} -body {
    lassign [harmonic_signal 22e3 {{1 0.4 0} {2 0.004 30} {3 0.002 -60}} 0 [expr {20 / 22e3}] 8000] times values
    format %.2f [measure::thd_dbc $times $values 22e3 0 [expr {20 / 22e3}]]
} -result [format %.2f [expr {10 * log10((0.004 ** 2 + 0.002 ** 2) / 0.4 ** 2)}]]

test thd-2 {a sixth harmonic is outside harmonics 2 to 5} -body {
    lassign [harmonic_signal 22e3 {{1 1 0} {6 0.1 0} {2 0.001 0}} 0 [expr {20 / 22e3}] 8000] times values
    format %.1f [measure::thd_dbc $times $values 22e3 0 [expr {20 / 22e3}]]
} -result -60.0

test gain-1 {ratio of two fundamentals catches a factor of 2} -body {
    lassign [harmonic_signal 22e3 {{1 0.2 0}} 0 1e-3 4000] times output
    lassign [harmonic_signal 22e3 {{1 0.001 0}} 0 1e-3 4000] times input
    set out [lindex [measure::fourier $times $output 22e3 1 0 1e-3] 0]
    set in [lindex [measure::fourier $times $input 22e3 1 0 1e-3] 0]
    format %.3f [expr {20 * log10($out / $in)}]
} -result 46.021

# ----------------------------------------------------------------------------
# Sampled output
# ----------------------------------------------------------------------------

test value-1 {linear interpolation between time points} -body {
    list [format %.4f [measure::value_at {0 1e-6 3e-6} {0.0 1.0 -1.0} 0.25e-6]] \
        [format %.4f [measure::value_at {0 1e-6 3e-6} {0.0 1.0 -1.0} 2.5e-6]]
} -result {0.2500 -0.5000}

test value-2 {a time outside the data fails} -body {
    measure::value_at {0 1e-6 3e-6} {0.0 1.0 -1.0} 4e-6
} -returnCodes error -match glob -result {*outside the data*}

test held-1 {readings are taken at the falling edge, not the rising one} -body {
    set times {}
    set clock {}
    set values {}
    set held 0.0
    for {set index 0} {$index <= 600} {incr index} {
        set time [expr {$index * 5e-9}]
        set phase [expr {$index % 200}]
        set track [expr {$phase >= 20 && $phase <= 100 ? 1.8 : 0.0}]
        if {$track > 0} {
            set held [expr {$time * 1e6}]
        } elseif {$phase == 101} {
            set held [expr {$held + 0.25}]
        } elseif {$phase >= 160} {
            set held 0.0
        }
        lappend times $time
        lappend clock $track
        lappend values $held
    }
    set found {}
    foreach offset {-10e-9 0.2e-6} {
        foreach sample [measure::held_samples $times $clock $values 0.9 $offset] {
            lassign $sample time value
            lappend found [format "%.4f %.4f" [expr {$time * 1e6}] $value]
        }
    }
    set found
} -result {{0.4925 0.4925} {1.4925 1.4925} {2.4925 2.4925} {0.7025 0.7500} {1.7025 1.7500} {2.7025 2.7500}}

test held-2 {readings outside the data are dropped} -body {
    list [llength [measure::held_samples {0 1e-6 2e-6 3e-6 4e-6} {1.8 0 1.8 0 0} {0.1 0.2 0.3 0.4 0.5} 0.9 1.6e-6]] \
        [llength [measure::held_samples {0 1e-6 2e-6 3e-6 4e-6} {1.8 0 1.8 0 0} {0.1 0.2 0.3 0.4 0.5} 0.9 -0.6e-6]]
} -result {1 1}

test sampled-fourier-1 {amplitude and phase at 8 samples per period} -body {
    set times {}
    set values {}
    for {set index 0} {$index < 80} {incr index} {
        set time [expr {2.8e-6 + $index / (8 * 22e3)}]
        lappend times $time
        lappend values [harmonic_value 22e3 {{0 0.87 0} {1 0.4 -90} {2 0.004 30}} $time]
    }
    set first [measure::sample_fourier $times $values 22e3 1]
    set second [measure::sample_fourier $times $values 22e3 2]
    list [format %.5f [lindex $first 0]] [format %.2f [lindex $first 1]] \
        [format %.5f [lindex $second 0]] [format %.2f [lindex $second 1]] \
        [format %.2f [measure::sample_thd_dbc $times $values 22e3 {2 3}]]
} -result [list 0.40000 -90.00 0.00400 30.00 [format %.2f [expr {20 * log10(0.004 / 0.4)}]]]

test sampled-fourier-2 {the 4th harmonic at half the sample rate fails} -body {
    set times {}
    for {set index 0} {$index < 80} {incr index} {
        lappend times [expr {$index / (8 * 22e3)}]
    }
    measure::sample_fourier $times [lrepeat 80 1.0] 22e3 4
} -returnCodes error -match glob -result {*not below half the sample rate}

test sampled-fourier-3 {samples over part of a period fail} -body {
    set times {}
    for {set index 0} {$index < 79} {incr index} {
        lappend times [expr {$index / (8 * 22e3)}]
    }
    measure::sample_fourier $times [lrepeat 79 1.0] 22e3 1
} -returnCodes error -match glob -result {*not a whole number}

test sampled-fourier-4 {unevenly spaced samples fail} -body {
    set times {}
    for {set index 0} {$index < 16} {incr index} {
        lappend times [expr {($index + ($index == 5 ? 0.3 : 0.0)) / (8 * 22e3)}]
    }
    measure::sample_fourier $times [lrepeat 16 1.0] 22e3 1
} -returnCodes error -match glob -result {*not evenly spaced*}

test largest-1 {the error of largest magnitude is chosen in either order, sign kept} -body {
    list [measure::largest_magnitude {-3.0 2.0}] [measure::largest_magnitude {2.0 -3.0}] \
        [measure::largest_magnitude {3.0 -2.0}] [measure::largest_magnitude {-2.0 3.0}]
} -result {-3.0 -3.0 3.0 3.0}

test largest-2 {a garbled error fails} -body {
    list [catch {measure::largest_magnitude {1.0 none}} first] $first \
        [catch {measure::largest_magnitude {1.0 nan}} second] $second
} -result {1 {'none' is not a number} 1 {'nan' is not a number}}

test post-sampled-1 {gain, distortion and settling error of a known sample-and-hold} -body {
    set folder [makeDirectory sampled_run]
    sample_and_hold_files $folder 22e3 {{0 0.87 0} {1 0.4 0} {2 0.004 30} {3 0.002 -60}} 0.002 -1.5e-3 11
    set figures [post_sampled_figures $folder]
    list [format %.2f [dict get $figures gain_db]] [format %.2f [dict get $figures thd_dbc]] \
        [format %.2f [dict get $figures fixed_gain_db]] [format %.3f [dict get $figures settle_error_mv]]
} -result [list 46.02 [format %.2f [expr {10 * log10((0.004 ** 2 + 0.002 ** 2) / 0.4 ** 2)}]] 46.02 1.500]

test post-sampled-2 {a missing reference file fails} -body {
    set folder [makeDirectory sampled_missing]
    sample_and_hold_files $folder 22e3 {{0 0.87 0} {1 0.4 0}} 0.002 0.0 11
    file delete [file join $folder reference.out]
    post_sampled_figures $folder
} -returnCodes error -match glob -result {*no data file*reference.out}

test post-sampled-3 {a garbled sample file fails} -body {
    set folder [makeDirectory sampled_garbled]
    sample_and_hold_files $folder 22e3 {{0 0.87 0} {1 0.4 0}} 0.002 0.0 11
    set path [file join $folder sampled.out]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {" 8.800000000e-01\n" " -nan\n"} $text]
    close $channel
    post_sampled_figures $folder
} -returnCodes error -match glob -result {*not a number*}

test post-sampled-5 {the larger gate drift and the lower VOUT dip are chosen in either order} -body {
    set found {}
    foreach steps {{50e-6 -20e-6} {20e-6 -50e-6}} dips {{30 0.05 70 0.08} {30 0.08 70 0.05}} name {first second} {
        set folder [makeDirectory sampled_$name]
        sample_and_hold_files $folder 22e3 {{0 0.87 0} {1 0.4 0}} 0.002 0.0 11 $steps $dips
        set figures [post_sampled_figures $folder]
        lappend found [format %.1f [dict get $figures gate_drift_uv]] [format %.3f [dict get $figures vout_lowest_v]]
    }
    set found
} -result {50.0 0.050 50.0 0.050}

test post-sampled-4 {too few periods of samples fail} -body {
    set folder [makeDirectory sampled_short]
    sample_and_hold_files $folder 22e3 {{0 0.87 0} {1 0.4 0}} 0.002 0.0 7
    post_sampled_figures $folder
} -returnCodes error -match glob -result {*fewer than the 64 needed*}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

test settle-1 {exponential settling to 5 mV} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 30000} {incr index} {
        set time [expr {$index * 1e-6}]
        lappend times $time
        lappend values [expr {1.0 + 0.32 * exp(-$time / 1e-3)}]
    }
    set settle [measure::settle_time $times $values 5e-3 25e-3 30e-3]
    expr {abs($settle - 1e-3 * log(0.32 / 5e-3)) < 1e-5}
} -result 1

test settle-2 {a late disturbance sets the settling time} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 3000} {incr index} {
        set time [expr {$index * 1e-5}]
        lappend times $time
        lappend values [expr {($time > 8e-3 && $time < 9e-3) ? 1.02 : 1.0}]
    }
    expr {abs([measure::settle_time $times $values 5e-3 25e-3 30e-3] - 9e-3) < 2e-5}
} -result 1

test settle-3 {a trace still moving at the end never settles} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 3000} {incr index} {
        set time [expr {$index * 1e-5}]
        lappend times $time
        lappend values [expr {10.0 * $time}]
    }
    expr {abs([measure::settle_time $times $values 5e-3 25e-3 30e-3] - 30e-3) < 1e-9}
} -result 1

test settle-4 {data that ends before the mean window fails} -body {
    measure::settle_time {0 1e-3 2e-3} {1 1 1} 5e-3 25e-3 30e-3
} -returnCodes error -match glob -result {*before the mean window*}

# ----------------------------------------------------------------------------
# Recovery
# ----------------------------------------------------------------------------

test slice-1 {points inside a window, edges on and between points} -body {
    list [measure::slice {0 1 2 3 4} {a b c d e} 1 3] [measure::slice {0 1 2 3 4} {a b c d e} 0.5 3.5]
} -result {{{1 2 3} {b c d}} {{1 2 3} {b c d}}}

test slice-2 {a window with fewer than two points fails} -body {
    measure::slice {0 1 2 3 4} {a b c d e} 1.2 1.8
} -returnCodes error -match glob -result {fewer than two data points*}

test mean-1 {mean of a ramp over a window that misses the grid} -body {
    set times {0 1 2 3 4 5 6 7 8 9 10}
    set values {}
    foreach time $times {
        lappend values [expr {2.0 * $time}]
    }
    list [format %.6f [measure::mean $times $values 2.5 3.5]] [format %.6f [measure::mean $times $values 0 10]]
} -result {6.000000 10.000000}

test mean-2 {a window that the data does not cover fails} -body {
    measure::mean {0 1 2} {1 1 1} 1 3
} -returnCodes error -match glob -result {*does not cover*}

# Sparse, unevenly spaced time points, about ten a carrier period, as the
# simulator takes them.
proc sparse_times {to} {
    set times {}
    set time 0.0
    set index 0
    while {$time <= $to} {
        lappend times $time
        set time [expr {$time + [lindex {3.1e-6 5.7e-6 4.4e-6 6.2e-6 2.9e-6} [expr {$index % 5}]]}]
        incr index
    }
    return $times
}

test sine-fit-1 {amplitude, phase and mean from sparse uneven samples with a drifting DC} -body {
    set values {}
    set times [sparse_times 1e-3]
    foreach time $times {
        lappend values [expr {0.8 + 40.0 * $time + 0.2 * cos(2.0 * $pi * 22e3 * $time - $pi / 2)}]
    }
    set to [expr {10 / 22e3}]
    lassign [measure::sine_fit $times $values 22e3 0 $to] amplitude phase mean
    list [format %.5f $amplitude] [format %.2f $phase] [format %.5f $mean]
} -result [list 0.20000 -90.00 [format %.5f [expr {0.8 + 20.0 * 10 / 22e3}]]]

test sine-fit-2 {a window shorter than a period or with few samples fails} -body {
    set times [sparse_times 1e-3]
    set values [lrepeat [llength $times] 0.8]
    list [catch {measure::sine_fit $times $values 22e3 0 20e-6} first] $first \
        [catch {measure::sine_fit {0 10e-6 20e-6 30e-6 40e-6 50e-6} {1 2 3 4 5 6} 22e3 0 50e-6} second] $second
} -result {1 {sine_fit needs at least one period and eight samples in 0 to 20e-6 s (5 found)} 1 {sine_fit needs at least one period and eight samples in 0 to 50e-6 s (6 found)}}

test window-fits-1 {window fits follow a carrier step from 0.2 to 0.1 and a DC ramp} -body {
    set period [expr {1 / 22e3}]
    set times [sparse_times 1e-3]
    set values {}
    foreach time $times {
        set share [expr {min(max(($time - 4 * $period) / (2 * $period), 0.0), 1.0)}]
        set carrier [expr {($time < 4 * $period ? 0.2 : 0.1) * sin(2.0 * $pi * 22e3 * $time)}]
        lappend values [expr {30e-6 + 170e-6 * $share + $carrier}]
    }
    set found {}
    foreach triple [measure::window_fits $times $values 22e3 [expr {2 * $period}] [expr {8 * $period}] [expr {2 * $period}]] {
        lassign $triple end amplitude mean
        lappend found [format "%.1f %.4f %.2f" [expr {$end / $period}] $amplitude [expr {1e6 * $mean}]]
    }
    set found
} -result {{4.0 0.2000 30.00} {6.0 0.1000 115.00} {8.0 0.1000 200.00}}

test recovery-1 {the last excursion on either side sets the time, in either order} -body {
    list [measure::recovery_time {{1 0.0} {2 0.6} {3 0.1} {4 -0.7} {5 0.2}} 0.0 0.5 0] \
        [measure::recovery_time {{1 0.0} {2 -0.7} {3 0.1} {4 0.6} {5 0.2}} 0.0 0.5 0] \
        [measure::recovery_time {{1 10.0} {2 10.6} {3 10.1} {4 9.3} {5 10.2}} 10.0 0.5 0.5]
} -result {4 4 3.5}

test recovery-2 {inside the band throughout, ending outside, and before the event} -body {
    list [measure::recovery_time {{1 0.1} {2 -0.2}} 0.0 0.5 0] \
        [measure::recovery_time {{1 0.1} {2 -0.2} {3 0.9}} 0.0 0.5 0] \
        [measure::recovery_time {{1 3.0} {2 0.1} {3 0.2}} 0.0 0.5 1]
} -result {0 3 0}

test recovery-3 {missing or garbled series fail} -body {
    list [catch {measure::recovery_time {} 0.0 0.5 0} first] $first \
        [catch {measure::recovery_time {{1 0.1} {2}} 0.0 0.5 0} second] $second \
        [catch {measure::recovery_time {{1 0.1} {2 nan}} 0.0 0.5 0} third] $third \
        [catch {measure::recovery_time {{1 0.1}} 0.0 0 0} fourth] $fourth
} -result {1 {no values to judge} 1 {'2' is not a pair of time and value} 1 {'2 nan' is not a pair of numbers} 1 {recovery_time needs a numeric reference and a positive tolerance}}

# Settling time in ms of A exp(-t / tau) to 5 mV about its mean from 10 to
# 11 ms, as the recovery bench takes it.
proc settle_answer {amplitude tau} {
    set mean [expr {$amplitude * $tau * (exp(-10e-3 / $tau) - exp(-11e-3 / $tau)) / 1e-3}]
    set sign [expr {$amplitude > 0 ? 1.0 : -1.0}]
    return [format %.3f [expr {-1e3 * $tau * log(($mean + $sign * 5e-3) / $amplitude)}]]
}

# Expected figures of recovery_file, from the same formulas by period.
proc recovery_answers {final} {
    set period [expr {1 / 22e3}]
    set band [expr {5e-3 / 200.0}]
    set balance 0.0
    set recovered 0.0
    for {set index 1} {$index <= 242} {incr index} {
        set start [expr {($index - 1) * $period}]
        set end [expr {$index * $period}]
        set mean [expr {200e-6 * 1e-3 * (exp(-$start / 1e-3) - exp(-$end / 1e-3)) / $period}]
        if {$mean > $band} {
            set balance $end
        }
    }
    for {set index 1} {$index <= 121} {incr index} {
        set start [expr {($index - 1) * 2 * $period}]
        set end [expr {$index * 2 * $period}]
        set mean [expr {$final * (1 - 0.5 * 2e-3 * (exp(-$start / 2e-3) - exp(-$end / 2e-3)) / (2 * $period))}]
        if {abs(20 * log10($mean)) > 0.5} {
            set recovered $end
        }
    }
    set last [expr {$final * (1 - 0.5 * 2e-3 * (exp(-10e-3 / 2e-3) - exp(-11e-3 / 2e-3)) / 1e-3)}]
    return [list [format %.3f [expr {1e3 * $balance}]] [format %.3f [expr {1e3 * $recovered}]] \
        [format %.3f [expr {abs(20 * log10($last))}]]]
}

test post-recovery-1 {settling, supply current and overload figures of a known record} -body {
    set folder [makeDirectory recovery_run]
    recovery_file $folder
    set figures [post_figures recovery $folder]
    set found {}
    foreach {name digits} {vbr_up_settle_ms 3 vbr_down_settle_ms 3 vbr_settle_ms 3 supply_bias_off_ua 2 \
            idd_bias_off_ua 2 bias_settle_ms 3 gain_reference_db 3 residual_band_uv 3} {
        lappend found [format %.${digits}f [dict get $figures $name]]
    }
    foreach name {overload_balance_ms overload_gain_ms overload_gain_error_db} {
        lappend found [format %.3f [dict get $figures $name]]
    }
    set found
} -result [concat [list [settle_answer 0.05 1e-3] [settle_answer -0.03 2e-3] [settle_answer -0.03 2e-3] \
    35.00 5.00 [settle_answer -0.515 1.5e-3] 46.021 25.000] [recovery_answers 0.98]]

test post-recovery-2 {the slower VBR edge is chosen in either order} -body {
    set folder [makeDirectory recovery_swapped]
    recovery_file $folder 0.05 {-0.03 2e-3} {0.05 1e-3}
    set figures [post_figures recovery $folder]
    list [format %.3f [dict get $figures vbr_up_settle_ms]] [format %.3f [dict get $figures vbr_settle_ms]]
} -result [list [settle_answer -0.03 2e-3] [settle_answer -0.03 2e-3]]

test post-recovery-3 {a record whose VBR does not step fails} -body {
    set folder [makeDirectory recovery_flat]
    recovery_file $folder 0.0
    post_figures recovery $folder
} -returnCodes error -match glob -result {*not a 5% step up and back*}

test post-recovery-4 {a missing record fails} -body {
    post_figures recovery [makeDirectory recovery_missing]
} -returnCodes error -match glob -result {*no data file*recovery.out}

test post-recovery-5 {a garbled record fails} -body {
    set folder [makeDirectory recovery_garbled]
    recovery_file $folder
    set path [file join $folder recovery.out]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {" 0.557 " " nan "} $text]
    close $channel
    post_figures recovery $folder
} -returnCodes error -match glob -result {*not a number*}

# Waveform file as the outage bench writes it. The supply falls from 12 to
# 12.01 ms, stays at zero to 12.11 ms and returns by 12.12 ms. VOUT then
# rises from VSS as 0.815 - 0.815 exp(-t / tau) from the return, and
# BOOST_N holds 0.6 V through the return. An entry of changes sets vin
# before the outage, the lowest supply or VOUT's final value instead.
proc outage_file {folder {changes {}}} {
    set settings [dict merge {tau 1.5e-3 vin 30e-6 lowest 0.0 final 0.815} $changes]
    set channel [open [file join $folder outage.out] w]
    puts $channel " time vout vcm vin preamp_cm supply gate_a gate_b boost_n pdn"
    set final [dict get $settings final]
    set tau [dict get $settings tau]
    set lowest [dict get $settings lowest]
    for {set index 0} {$index <= 8422} {incr index} {
        set time [expr {5e-6 * $index}]
        set vin [dict get $settings vin]
        set boost 1.8
        if {$time < 12e-3} {
            set supply 1.8
            set vout 0.815
        } elseif {$time < 12.01e-3} {
            set supply [expr {1.8 - (1.8 - $lowest) * ($time - 12e-3) / 10e-6}]
            set vout 0.0
        } elseif {$time < 12.11e-3} {
            set supply $lowest
            set vout 0.0
        } else {
            set supply [expr {min(1.8, $lowest + (1.8 - $lowest) * ($time - 12.11e-3) / 10e-6)}]
            set vout [expr {$final - $final * exp(-($time - 12.11e-3) / $tau)}]
            set vin 30e-6
        }
        if {$time >= 12e-3 && $time < 12.2e-3} {
            set boost 0.6
        }
        puts $channel [format " %.12e %.9e 0.81 %.9e 0.557 %.9e 0.7 0.88 %.6f 0.0" $time $vout $vin $supply $boost]
    }
    close $channel
}

# Settling time in ms of 0.815 (1 - exp(-t / tau)) to 5 mV about its mean
# from 29 to 30 ms after the return, as the outage bench takes it.
proc outage_answer {tau} {
    set shortfall [expr {0.815 * $tau * (exp(-29e-3 / $tau) - exp(-30e-3 / $tau)) / 1e-3}]
    return [format %.3f [expr {1e3 * $tau * log(0.815 / (5e-3 + $shortfall))}]]
}

test post-outage-1 {settling counted from the supply's return, and BOOST_N there} -body {
    set folder [makeDirectory outage_run]
    outage_file $folder
    set figures [post_figures outage $folder]
    list [format %.3f [dict get $figures settle_ms]] [format %.3f [dict get $figures boost_n_return_v]]
} -result [list [outage_answer 1.5e-3] 0.600]

test post-outage-2 {a slower return gives the longer time} -body {
    set folder [makeDirectory outage_slow]
    outage_file $folder {tau 3e-3}
    format %.3f [dict get [post_figures outage $folder] settle_ms]
} -result [outage_answer 3e-3]

test post-outage-3 {a channel stuck after the return counts as never settled} -body {
    set folder [makeDirectory outage_stuck]
    outage_file $folder {final 0.3}
    format %.3f [dict get [post_figures outage $folder] settle_ms]
} -result 30.000

test post-outage-4 {a supply that never reaches zero fails} -body {
    set folder [makeDirectory outage_dip]
    outage_file $folder {lowest 0.5}
    post_figures outage $folder
} -returnCodes error -match glob -result {*not full, zero and full*}

test post-outage-5 {a channel that was not running before the outage fails} -body {
    set folder [makeDirectory outage_unbalanced]
    outage_file $folder {vin 5e-3}
    post_figures outage $folder
} -returnCodes error -match glob -result {*vin outside the running window before the outage*}

test post-outage-6 {a missing or cut record fails} -body {
    set missing [catch {post_figures outage [makeDirectory outage_missing]} first]
    set folder [makeDirectory outage_cut]
    outage_file $folder
    set path [file join $folder outage.out]
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set channel [open $path w]
    puts $channel [join [lrange $lines 0 6000] \n]
    close $channel
    set cut [catch {post_figures outage $folder} second]
    list $missing [string match {*no data file*outage.out} $first] $cut [string match {*before the bench's last event window*} $second]
} -result {1 1 1 1}

test post-outage-7 {a garbled record fails} -body {
    set folder [makeDirectory outage_garbled]
    outage_file $folder
    set path [file join $folder outage.out]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {" 0.557 " " nan "} $text]
    close $channel
    post_figures outage $folder
} -returnCodes error -match glob -result {*not a number*}

# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

test margins-1 {two-pole loop against its closed form} -body {
    lassign [two_pole_loop 100 1e3 3e5] frequencies loop
    set found [measure::loop_margins $frequencies $loop]
    lassign [two_pole_answer 100 1e3 3e5] crossover margin
    list [expr {abs([dict get $found fc] / $crossover - 1) < 0.01}] [expr {abs([dict get $found pm] - $margin) < 0.5}]
} -result {1 1}

test margins-2 {a positive loop fails instead of reading as a wide margin} -body {
    lassign [two_pole_loop 100 1e3 3e5 -1] frequencies loop
    measure::loop_margins $frequencies $loop
} -returnCodes error -match glob -result {*loop is positive}

test margins-3 {a loop below unity gain has no crossover} -body {
    lassign [two_pole_loop 0.5 1e3 3e5] frequencies loop
    measure::loop_margins $frequencies $loop
} -returnCodes error -match glob -result {*no crossover}

test margins-4 {DC gain read at 0.1 Hz} -body {
    lassign [two_pole_loop 100 1e3 3e5] frequencies loop
    format %.2f [measure::magnitude_at $frequencies $loop 10.0]
} -result 40.00

test injection-1 {series injection gives minus returned over injected} -body {
    measure::injection_loop {{-2.0 0.0} {0.0 -1.0}} {{1.0 0.0} {1.0 0.0}}
} -result {{2.0 -0.0} {-0.0 1.0}}

test least-1 {the lower margin is chosen in either order} -body {
    list [measure::least {72.5 61.0}] [measure::least {61.0 72.5}]
} -result {61.0 61.0}

test least-2 {a garbled margin fails} -body {
    measure::least {72.5 none}
} -returnCodes error -match glob -result {*not a number}

test tian-1 {Tian probe on a simulated two-pole loop} -body {
    set folder [makeDirectory tian_run]
    file copy -force [file join $here cases tian_two_pole.sp] $folder
    set spiceinit [file join $folder .spiceinit]
    set channel [open $spiceinit w]
    puts $channel "set num_threads=1"
    close $channel
    exec sh -c "cd '$folder' && ngspice -b tian_two_pole.sp > tian_two_pole.log 2>&1"
    set run1 [measure::read_data [file join $folder tian_run1.out] {v1 i1}]
    set run2 [measure::read_data [file join $folder tian_run2.out] {v2 i2}]
    set loop [measure::tian_loop [dict get $run1 v1] [dict get $run1 i1] [dict get $run2 v2] [dict get $run2 i2]]
    set found [measure::loop_margins [dict get $run1 scale] $loop]
    lassign [two_pole_answer 100 1e3 3e5] crossover margin
    list [expr {abs([dict get $found fc] / $crossover - 1) < 0.01}] [expr {abs([dict get $found pm] - $margin) < 0.5}] \
        [format %.1f [measure::magnitude_at [dict get $run1 scale] $loop 10.0]]
} -result {1 1 40.0}

# Tian run files of an ideal loop T with a driving node of zero impedance
# and a probe node that draws no current: v1 = 1 / (1 + T), i1 = 0, v2 = 0,
# i2 = 1.
proc write_tian_runs {folder name frequencies loop} {
    set run1 [open [file join $folder ${name}_run1] w]
    set run2 [open [file join $folder ${name}_run2] w]
    puts $run1 " frequency v1 v1 i1 i1"
    puts $run2 " frequency v2 v2 i2 i2"
    foreach frequency $frequencies value $loop {
        lassign $value re im
        set norm [expr {(1.0 + $re) ** 2 + $im ** 2}]
        puts $run1 [format " %.12e %.12e %.12e 0 0" $frequency [expr {(1.0 + $re) / $norm}] [expr {-$im / $norm}]]
        puts $run2 [format " %.12e 0 0 1 0" $frequency]
    }
    close $run1
    close $run2
}

proc post_bias_loops_figures {folder} {
    set output [exec tclsh [file join $::here .. tcl post.tcl] bias_loops $folder]
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name [format %.1f $value]
    }
    return $figures
}

test bias-loops-1 {each loop under its own name, the lower margin in either order} -body {
    set results {}
    foreach {core replica} {{1e3 3e5} {1e3 3e4} {1e3 3e4} {1e3 3e5}} {
        set folder [makeDirectory bias_loops_[llength $results]]
        write_tian_runs $folder core {*}[two_pole_loop 100 {*}$core]
        write_tian_runs $folder replica {*}[two_pole_loop 100 {*}$replica]
        set figures [post_bias_loops_figures $folder]
        set wide [lindex [two_pole_answer 100 1e3 3e5] 1]
        set narrow [lindex [two_pole_answer 100 1e3 3e4] 1]
        lappend results [expr {abs([dict get $figures pm_deg] - $narrow) < 0.5}] \
            [expr {abs([dict get $figures pm_core_deg] - ($core eq {1e3 3e5} ? $wide : $narrow)) < 0.5}] \
            [expr {abs([dict get $figures fc_core_hz] / [lindex [two_pole_answer 100 {*}$core] 0] - 1) < 0.01}]
    }
    set results
} -result {1 1 1 1 1 1}

test bias-loops-2 {a positive bias loop fails} -body {
    set folder [makeDirectory bias_loops_positive]
    write_tian_runs $folder core {*}[two_pole_loop 100 1e3 3e5]
    write_tian_runs $folder replica {*}[two_pole_loop 100 1e3 3e5 -1]
    post_bias_loops_figures $folder
} -returnCodes error -match glob -result {*loop is positive*}

test bias-loops-3 {a missing replica run fails} -body {
    set folder [makeDirectory bias_loops_missing]
    write_tian_runs $folder core {*}[two_pole_loop 100 1e3 3e5]
    write_tian_runs $folder replica {*}[two_pole_loop 100 1e3 3e5]
    file delete [file join $folder replica_run2]
    post_bias_loops_figures $folder
} -returnCodes error -match glob -result {*no data file*replica_run2*}

test bias-loops-4 {a garbled core run fails} -body {
    set folder [makeDirectory bias_loops_garbled]
    write_tian_runs $folder core {*}[two_pole_loop 100 1e3 3e5]
    write_tian_runs $folder replica {*}[two_pole_loop 100 1e3 3e5]
    set channel [open [file join $folder core_run1] a]
    puts $channel " 2e7 nan 0 0 0"
    close $channel
    post_bias_loops_figures $folder
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
