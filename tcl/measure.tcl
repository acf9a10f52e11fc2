# ============================================================================
# measure.tcl: waveform and loop figures for the testbenches
# ============================================================================

package require Tcl 8.6

namespace eval measure {
    namespace export read_data fourier thd_dbc settle_time loop_margins unwrapped_phases \
        tian_loop injection_loop magnitude_at least value_at falling_edges held_samples \
        sample_fourier sample_thd_dbc largest_magnitude slice mean sine_fit window_fits \
        recovery_time
    variable pi [expr {acos(-1.0)}]
}

# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------
# Reads a file written by ngspice's wrdata with wr_singlescale and
# wr_vecnames. Returns a dict from each wanted name to its list of values;
# a complex vector (two columns of the same name) gives {re im} pairs. The
# scale (first column) is returned under the key "scale".
proc measure::read_data {path names} {
    if {![file exists $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "$path holds fewer than two data rows"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    for {set index 1} {$index < [llength $header]} {incr index} {
        dict lappend columns [lindex $header $index] $index
    }
    foreach name $names {
        if {![dict exists $columns $name]} {
            error "$path has no column $name (it has: [lrange $header 1 end])"
        }
    }
    set result [dict create scale {}]
    foreach name $names {
        dict set result $name {}
    }
    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    set row 0
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "$path row $row has [llength $fields] fields, not [llength $header]"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path row $row holds '$field', which is not a number"
            }
        }
        dict lappend result scale [lindex $fields 0]
        foreach name $names {
            set places [dict get $columns $name]
            if {[llength $places] == 1} {
                dict lappend result $name [lindex $fields [lindex $places 0]]
            } else {
                dict lappend result $name [list [lindex $fields [lindex $places 0]] \
                    [lindex $fields [lindex $places 1]]]
            }
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Fourier components
# ----------------------------------------------------------------------------
# Amplitude and phase (degrees, cosine reference) of harmonic k of f0 in
# v(t) over the window [from, to], by trapezoidal integration on the given
# time points. The window should hold a whole number of periods.
proc measure::fourier {times values f0 k from to} {
    variable pi
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "fourier needs equal lists of times and values"
    }
    if {$to <= $from || $f0 <= 0 || $k < 1} {
        error "fourier needs from < to, f0 > 0 and k >= 1"
    }
    if {[lindex $times 0] > $from + 1e-12 || [lindex $times end] < $to - 1e-12} {
        error "the data ([lindex $times 0] to [lindex $times end] s) does not cover $from to $to s"
    }
    set omega [expr {2.0 * $pi * $f0 * $k}]
    set cosine 0.0
    set sine 0.0
    set previous {}
    foreach time $times value $values {
        if {$previous ne {}} {
            lassign $previous time0 value0
            # Clip each step to the window, interpolating at its edges, so
            # that a DC level does not leak into the harmonics.
            set start [expr {max($time0, $from)}]
            set stop [expr {min($time, $to)}]
            if {$stop > $start && $time > $time0} {
                set slope [expr {($value - $value0) / ($time - $time0)}]
                set first [expr {$value0 + $slope * ($start - $time0)}]
                set last [expr {$value0 + $slope * ($stop - $time0)}]
                set step [expr {$stop - $start}]
                set cosine [expr {$cosine + 0.5 * $step * ($first * cos($omega * $start) + $last * cos($omega * $stop))}]
                set sine [expr {$sine + 0.5 * $step * ($first * sin($omega * $start) + $last * sin($omega * $stop))}]
            }
        }
        set previous [list $time $value]
    }
    set span [expr {$to - $from}]
    set a [expr {2.0 * $cosine / $span}]
    set b [expr {2.0 * $sine / $span}]
    return [list [expr {hypot($a, $b)}] [expr {atan2(-$b, $a) * 180.0 / $pi}]]
}

# Total harmonic distortion in dBc over the given harmonics.
proc measure::thd_dbc {times values f0 from to {harmonics {2 3 4 5}}} {
    set fundamental [lindex [fourier $times $values $f0 1 $from $to] 0]
    if {$fundamental <= 0} {
        error "the fundamental is zero, so THD is undefined"
    }
    set sum 0.0
    foreach k $harmonics {
        set amplitude [lindex [fourier $times $values $f0 $k $from $to] 0]
        set sum [expr {$sum + $amplitude * $amplitude}]
    }
    if {$sum <= 0} {
        return -400.0
    }
    return [expr {10.0 * log10($sum) - 20.0 * log10($fundamental)}]
}

# ----------------------------------------------------------------------------
# Sampled signals
# ----------------------------------------------------------------------------
# Linear interpolation of v at one time inside the data, by bisection on
# the (rising) time points.
proc measure::value_at {times values time} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "value_at needs equal lists of times and values"
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time s lies outside the data ([lindex $times 0] to [lindex $times end] s)"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 <= $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Times at which the clock falls through the threshold, interpolated.
proc measure::falling_edges {times clock threshold} {
    if {[llength $times] != [llength $clock] || [llength $times] < 2} {
        error "falling_edges needs equal lists of times and clock values"
    }
    set edges {}
    set previous {}
    foreach t $times v $clock {
        if {$previous ne {}} {
            lassign $previous t0 v0
            if {$v0 >= $threshold && $v < $threshold} {
                lappend edges [expr {$t0 + ($t - $t0) * ($v0 - $threshold) / ($v0 - $v)}]
            }
        }
        set previous [list $t $v]
    }
    return $edges
}

# Values on a sampling capacitor read at a fixed offset from each falling
# edge of its track clock, before the edge (end of track) or after it (in
# the hold phase). Returns {time value} pairs at the reading times, in time
# order, for every edge whose reading lies inside the data.
proc measure::held_samples {times clock values threshold offset} {
    if {[llength $times] != [llength $values]} {
        error "held_samples needs equal lists of times and values"
    }
    set samples {}
    foreach edge [falling_edges $times $clock $threshold] {
        set time [expr {$edge + $offset}]
        if {$time >= [lindex $times 0] && $time <= [lindex $times end]} {
            lappend samples [list $time [value_at $times $values $time]]
        }
    }
    return $samples
}

# Amplitude and phase (degrees, cosine reference) of harmonic k of f0 in
# uniform samples that span a whole number of periods. A harmonic at or
# above half the sample rate cannot be told from its alias, so it fails.
proc measure::sample_fourier {times values f0 k} {
    variable pi
    set count [llength $times]
    if {$count != [llength $values] || $count < 4} {
        error "sample_fourier needs equal lists of at least four samples"
    }
    if {$f0 <= 0 || $k < 1} {
        error "sample_fourier needs f0 > 0 and k >= 1"
    }
    set spacing [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    set previous {}
    foreach time $times {
        if {$previous ne {} && abs($time - $previous - $spacing) > 0.01 * $spacing} {
            error "the samples are not evenly spaced (step [expr {$time - $previous}] s against $spacing s)"
        }
        set previous $time
    }
    set periods [expr {$count * $spacing * $f0}]
    if {abs($periods - round($periods)) > 1e-3 * $periods || round($periods) < 1} {
        error "the samples span [format %.4f $periods] periods, not a whole number"
    }
    if {2 * $k * $periods >= $count} {
        error "harmonic $k of $f0 Hz is not below half the sample rate"
    }
    set omega [expr {2.0 * $pi * $f0 * $k}]
    set cosine 0.0
    set sine 0.0
    foreach time $times value $values {
        set cosine [expr {$cosine + $value * cos($omega * $time)}]
        set sine [expr {$sine + $value * sin($omega * $time)}]
    }
    set a [expr {2.0 * $cosine / $count}]
    set b [expr {2.0 * $sine / $count}]
    return [list [expr {hypot($a, $b)}] [expr {atan2(-$b, $a) * 180.0 / $pi}]]
}

# THD in dBc of uniform samples over the given harmonics.
proc measure::sample_thd_dbc {times values f0 harmonics} {
    set fundamental [lindex [sample_fourier $times $values $f0 1] 0]
    if {$fundamental <= 0} {
        error "the fundamental is zero, so THD is undefined"
    }
    set sum 0.0
    foreach k $harmonics {
        set amplitude [lindex [sample_fourier $times $values $f0 $k] 0]
        set sum [expr {$sum + $amplitude * $amplitude}]
    }
    if {$sum <= 0} {
        return -400.0
    }
    return [expr {10.0 * log10($sum) - 20.0 * log10($fundamental)}]
}

# The value of largest magnitude, sign kept, the worst error of a list.
proc measure::largest_magnitude {values} {
    if {[llength $values] == 0} {
        error "no values to choose from"
    }
    set largest [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs($value)}}]} {
            error "'$value' is not a number"
        }
        if {abs($value) > abs($largest)} {
            set largest $value
        }
    }
    return $largest
}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
# The last time at which |v - mean| exceeds tolerance, where mean is taken
# over [mean_from, mean_to]. The crossing back into the band is
# interpolated. Returns the first time point if v never leaves the band.
proc measure::settle_time {times values tolerance mean_from mean_to} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "settle_time needs equal lists of times and values"
    }
    if {[lindex $times end] < $mean_to - 1e-12 || $mean_to <= $mean_from} {
        error "the data ends at [lindex $times end] s, before the mean window ends at $mean_to s"
    }
    set area 0.0
    set first {}
    set previous {}
    foreach time $times value $values {
        if {$time >= $mean_from && $time <= $mean_to} {
            if {$previous ne {}} {
                lassign $previous time0 value0
                set area [expr {$area + 0.5 * ($time - $time0) * ($value + $value0)}]
            } else {
                set first $time
            }
            set previous [list $time $value]
        }
    }
    if {$previous eq {} || [lindex $previous 0] <= $first} {
        error "fewer than two data points lie in the mean window"
    }
    set mean [expr {$area / ([lindex $previous 0] - $first)}]
    set last [lindex $times 0]
    set count [llength $times]
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        set error [expr {abs([lindex $values $index] - $mean)}]
        if {$error > $tolerance} {
            if {$index == $count - 1} {
                return [lindex $times end]
            }
            set time0 [lindex $times $index]
            set time1 [lindex $times [expr {$index + 1}]]
            set error1 [expr {abs([lindex $values [expr {$index + 1}]] - $mean)}]
            set last [expr {$time0 + ($time1 - $time0) * ($error - $tolerance) / ($error - $error1)}]
            break
        }
    }
    return $last
}

# ----------------------------------------------------------------------------
# Recovery
# ----------------------------------------------------------------------------
# The time points and values that lie inside [from, to], as two lists.
proc measure::slice {times values from to} {
    if {[llength $times] != [llength $values]} {
        error "slice needs equal lists of times and values"
    }
    set first [expr {[lsearch -bisect -real $times $from] + 1}]
    if {$first > 0 && [lindex $times [expr {$first - 1}]] == $from} {
        incr first -1
    }
    set last [lsearch -bisect -real $times $to]
    if {$last - $first < 1} {
        error "fewer than two data points lie in $from to $to s"
    }
    return [list [lrange $times $first $last] [lrange $values $first $last]]
}

# Mean of v over [from, to], by trapezoidal integration with the steps
# clipped to the window, as in fourier.
proc measure::mean {times values from to} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "mean needs equal lists of times and values"
    }
    if {$to <= $from} {
        error "mean needs from < to"
    }
    if {[lindex $times 0] > $from + 1e-12 || [lindex $times end] < $to - 1e-12} {
        error "the data ([lindex $times 0] to [lindex $times end] s) does not cover $from to $to s"
    }
    set first [expr {max([lsearch -bisect -real $times $from], 0)}]
    set area 0.0
    set time0 [lindex $times $first]
    set value0 [lindex $values $first]
    foreach time [lrange $times [expr {$first + 1}] end] value [lrange $values [expr {$first + 1}] end] {
        set start [expr {max($time0, $from)}]
        set stop [expr {min($time, $to)}]
        if {$stop > $start && $time > $time0} {
            set slope [expr {($value - $value0) / ($time - $time0)}]
            set area [expr {$area + 0.5 * ($stop - $start) * \
                ($value0 + $slope * ($start - $time0) + $value0 + $slope * ($stop - $time0))}]
        }
        if {$time >= $to} {
            break
        }
        set time0 $time
        set value0 $value
    }
    return [expr {$area / ($to - $from)}]
}

# Least-squares fit of a cos + b sin + c + d (t - from) at f0 to the
# samples inside [from, to]. Returns the amplitude, the phase (degrees,
# cosine reference) and the mean of the fitted line over the window. The
# samples are the simulator's own time points, so the fit needs no uniform
# grid, and the line keeps a drifting DC level out of the amplitude.
proc measure::sine_fit {times values f0 from to} {
    variable pi
    if {[llength $times] != [llength $values]} {
        error "sine_fit needs equal lists of times and values"
    }
    if {$to <= $from || $f0 <= 0} {
        error "sine_fit needs from < to and f0 > 0"
    }
    set omega [expr {2.0 * $pi * $f0}]
    set size 4
    for {set row 0} {$row < $size} {incr row} {
        set right($row) 0.0
        for {set column 0} {$column < $size} {incr column} {
            set matrix($row,$column) 0.0
        }
    }
    set count 0
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        incr count
        set basis [list [expr {cos($omega * $time)}] [expr {sin($omega * $time)}] 1.0 \
            [expr {($time - $from) / ($to - $from)}]]
        for {set row 0} {$row < $size} {incr row} {
            set right($row) [expr {$right($row) + [lindex $basis $row] * $value}]
            for {set column 0} {$column < $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) + [lindex $basis $row] * [lindex $basis $column]}]
            }
        }
    }
    if {$count < 8 || ($to - $from) * $f0 < 0.999} {
        error "sine_fit needs at least one period and eight samples in $from to $to s ($count found)"
    }

    # Gaussian elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs($matrix($row,$pivot)) > abs($matrix($best,$pivot))} {
                set best $row
            }
        }
        if {abs($matrix($best,$pivot)) < 1e-12 * $count} {
            error "the samples in $from to $to s do not determine a sine"
        }
        for {set column 0} {$column < $size} {incr column} {
            set swap $matrix($pivot,$column)
            set matrix($pivot,$column) $matrix($best,$column)
            set matrix($best,$column) $swap
        }
        set swap $right($pivot)
        set right($pivot) $right($best)
        set right($best) $swap
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [expr {$matrix($row,$pivot) / $matrix($pivot,$pivot)}]
            for {set column $pivot} {$column < $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) - $factor * $matrix($pivot,$column)}]
            }
            set right($row) [expr {$right($row) - $factor * $right($pivot)}]
        }
    }
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum $right($row)
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - $matrix($row,$column) * $solution($column)}]
        }
        set solution($row) [expr {$sum / $matrix($row,$row)}]
    }
    set a $solution(0)
    set b $solution(1)
    return [list [expr {hypot($a, $b)}] [expr {atan2(-$b, $a) * 180.0 / $pi}] \
        [expr {$solution(2) + 0.5 * $solution(3)}]]
}

# Sine fits over consecutive windows of the given span from "from" on, as
# {end amplitude mean} triples.
proc measure::window_fits {times values f0 from to span} {
    if {$span <= 0 || $to - $from < $span * (1 - 1e-9)} {
        error "window_fits needs at least one window of $span s in $from to $to s"
    }
    set series {}
    for {set index 1} {$from + $index * $span <= $to + 1e-9 * $span} {incr index} {
        set end [expr {$from + $index * $span}]
        set start [expr {$end - $span}]
        lassign [slice $times $values $start $end] part_times part_values
        lassign [sine_fit $part_times $part_values $f0 $start $end] amplitude phase mean
        lappend series [list $end $amplitude $mean]
    }
    return $series
}

# Time after "from" at which a series of {time value} pairs is back within
# tolerance of the reference for good: the time of the last pair outside
# the band. 0 if no pair after "from" lies outside, and the last time if
# the series ends outside.
proc measure::recovery_time {series reference tolerance from} {
    if {[llength $series] == 0} {
        error "no values to judge"
    }
    if {![string is double -strict $reference] || ![string is double -strict $tolerance] || $tolerance <= 0} {
        error "recovery_time needs a numeric reference and a positive tolerance"
    }
    set last $from
    foreach pair $series {
        if {[llength $pair] != 2} {
            error "'$pair' is not a pair of time and value"
        }
        lassign $pair time value
        if {![string is double -strict $time] || ![string is double -strict $value]
                || [catch {expr {abs($time) + abs($value)}}]} {
            error "'$pair' is not a pair of numbers"
        }
        if {$time > $from && abs($value - $reference) > $tolerance} {
            set last $time
        }
    }
    return [expr {$last - $from}]
}

# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------
proc measure::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        error "division by a zero complex number"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] \
        [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc measure::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

# Loop gain T from a Tian probe: a voltage source whose positive node is
# the probe node and whose negative node is the driving node (current i),
# and a current source into the probe node (voltage v). Run 1 drives the voltage source, run 2 the
# current source. T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2)).
proc measure::tian_loop {v1 i1 v2 i2} {
    set loop {}
    foreach a $v1 b $i1 c $v2 d $i2 {
        set cross [complex_multiply $b $c]
        set other [complex_multiply $a $d]
        set sum [list [expr {2.0 * ([lindex $cross 0] - [lindex $other 0]) + [lindex $a 0] + [lindex $d 0]}] \
            [expr {2.0 * ([lindex $cross 1] - [lindex $other 1]) + [lindex $a 1] + [lindex $d 1]}]]
        set inverse [complex_divide {1.0 0.0} $sum]
        set denominator [list [expr {1.0 - [lindex $inverse 0]}] [expr {-[lindex $inverse 1]}]]
        set value [complex_divide {-1.0 0.0} $denominator]
        lappend loop $value
    }
    return $loop
}

# Loop gain from a series voltage injection: T = -returned / injected.
proc measure::injection_loop {returned injected} {
    set loop {}
    foreach back $returned forward $injected {
        set ratio [complex_divide $back $forward]
        lappend loop [list [expr {-[lindex $ratio 0]}] [expr {-[lindex $ratio 1]}]]
    }
    return $loop
}

# The smallest of a list of figures, the worst margin for a min row.
proc measure::least {values} {
    if {[llength $values] == 0} {
        error "no values to choose from"
    }
    set lowest [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
        if {$value < $lowest} {
            set lowest $value
        }
    }
    return $lowest
}

# |T| in dB at the frequency point nearest to f (log scale).
proc measure::magnitude_at {frequencies loop f} {
    set best {}
    foreach frequency $frequencies value $loop {
        set distance [expr {abs(log($frequency / $f))}]
        if {$best eq {} || $distance < [lindex $best 0]} {
            set best [list $distance $value]
        }
    }
    if {$best eq {} || [lindex $best 0] > 0.1} {
        error "no frequency point near $f Hz"
    }
    lassign [lindex $best 1] re im
    return [expr {20.0 * log10(hypot($re, $im))}]
}

# Phases in degrees of a list of {re im} values, unwrapped so that no step
# between neighbours exceeds 180 degrees.
proc measure::unwrapped_phases {values} {
    variable pi
    set phases {}
    set previous {}
    foreach value $values {
        lassign $value re im
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne {}} {
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
            }
        }
        lappend phases $phase
        set previous $phase
    }
    return $phases
}

# Crossover (first fall of |T| through 1, interpolated on log frequency)
# and phase margin, 180 degrees plus the unwrapped phase of T there. The
# phase is unwrapped from the lowest frequency, where a negative feedback
# loop has T near the positive real axis.
proc measure::loop_margins {frequencies loop} {
    variable pi
    if {[llength $frequencies] != [llength $loop] || [llength $frequencies] < 2} {
        error "loop_margins needs equal lists of frequencies and loop gains"
    }
    set phases [unwrapped_phases $loop]
    set magnitudes {}
    foreach value $loop {
        lassign $value re im
        lappend magnitudes [expr {20.0 * log10(max(hypot($re, $im), 1e-300))}]
    }
    if {[lindex $magnitudes 0] <= 0} {
        error "|T| is below 1 at the lowest frequency, so the loop has no crossover"
    }
    if {abs([lindex $phases 0]) >= 90.0} {
        error "T has phase [format %.1f [lindex $phases 0]] degrees at the lowest frequency, so the loop is positive"
    }
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set m0 [lindex $magnitudes [expr {$index - 1}]]
        set m1 [lindex $magnitudes $index]
        if {$m0 > 0 && $m1 <= 0} {
            set share [expr {$m0 / ($m0 - $m1)}]
            set f0 [lindex $frequencies [expr {$index - 1}]]
            set f1 [lindex $frequencies $index]
            set crossover [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            set p0 [lindex $phases [expr {$index - 1}]]
            set p1 [lindex $phases $index]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            return [dict create fc $crossover pm [expr {180.0 + $phase}]]
        }
    }
    error "|T| never falls through 1 in the swept range"
}
