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

cleanupTests
