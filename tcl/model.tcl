# ============================================================================
# model.tcl: block runs, model parameters and the model's figures
# ============================================================================
# Run by the model bench in its run folder, with SIGNOFF_HEADER and
# SIGNOFF_NETLIST set. Exits non-zero when any simulation or fit fails.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable carrier 22e3
    variable pi [expr {acos(-1.0)}]
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# A block deck gets the corner's header and netlist after its title, its
# includes as absolute paths, and its .param defaults replaced: names in
# the header are dropped and names in values are set.
proc model::compose {deck header netlist values output {header_names {vdd gauge_dtemp}}} {
    if {![file exists $deck]} {
        error "no deck $deck"
    }
    set channel [open $deck r]
    set lines [split [read $channel] \n]
    close $channel
    set folder [file dirname [file normalize $deck]]
    set used {}
    set result [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\""]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            lappend result ".include \"[file normalize [file join $folder $path]]\""
        } elseif {[regexp -nocase {^\.param\s+(.*)$} $line -> assignments]} {
            set kept {}
            foreach assignment [regexp -all -inline {\S+=\S+} $assignments] {
                lassign [split $assignment =] name value
                if {$name in $header_names} {
                    continue
                }
                if {[dict exists $values $name]} {
                    set value [dict get $values $name]
                    lappend used $name
                }
                lappend kept "$name=$value"
            }
            if {[llength $kept] > 0} {
                lappend result ".param [join $kept]"
            }
        } else {
            lappend result $line
        }
    }
    foreach name [dict keys $values] {
        if {$name ni $used} {
            error "$deck has no .param $name to set"
        }
    }
    set channel [open $output w]
    puts -nonewline $channel [join $result \n]
    close $channel
    return $output
}

# Runs ngspice on a deck in its own folder and returns the log. Any error
# line, an aborted analysis or a transient operating point fails.
proc model::simulate {deck} {
    set here [pwd]
    cd [file dirname $deck]
    set log [file rootname [file tail $deck]].log
    set status [catch {exec ngspice -b [file tail $deck] </dev/null >& $log} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    cd $here
    check_log $text [file tail $deck]
    if {$status} {
        error "ngspice failed on [file tail $deck]: $message"
    }
    return $text
}

proc model::check_log {text name} {
    foreach pattern {
        {(?n)^\s*(Error|ERROR|Fatal|FATAL)\y}
        {(?n)^\s*error:}
        {simulation\(s\) aborted}
        {Timestep too small}
        {(?i)transient op}
        {(?n)^Undefined parameter}
        {no such command}
    } {
        if {[regexp $pattern $text match]} {
            error "$name: ngspice reported '[string trim $match]'"
        }
    }
}

# ----------------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------------
# Every "name = number" line of a log, in order, as a dict of lists.
proc model::printed {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "printed value $name = $value is not a number"
            }
            dict lappend values $name $value
        }
    }
    return $values
}

proc model::value {values name {index 0}} {
    if {![dict exists $values $name] || [llength [dict get $values $name]] <= $index} {
        error "no printed value $name ([expr {$index + 1}] wanted)"
    }
    return [lindex [dict get $values $name] $index]
}

# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
# Low-frequency gain (signed by its real part) and -3 dB frequency of a
# response given as real and imaginary lists on ascending frequencies.
proc model::single_pole {frequencies reals imaginaries} {
    if {[llength $frequencies] < 2 || [llength $reals] != [llength $frequencies]
            || [llength $imaginaries] != [llength $frequencies]} {
        error "single_pole needs equal lists of at least two points"
    }
    set magnitudes {}
    foreach re $reals im $imaginaries {
        lappend magnitudes [expr {hypot($re, $im)}]
    }
    set dc [lindex $magnitudes 0]
    if {$dc <= 0} {
        error "single_pole: zero response at the first frequency"
    }
    set target [expr {$dc / sqrt(2.0)}]
    for {set index 1} {$index < [llength $magnitudes]} {incr index} {
        set high [lindex $magnitudes [expr {$index - 1}]]
        set low [lindex $magnitudes $index]
        if {$high >= $target && $low < $target} {
            set f0 [expr {log10([lindex $frequencies [expr {$index - 1}]])}]
            set f1 [expr {log10([lindex $frequencies $index])}]
            set share [expr {($high - $target) / ($high - $low)}]
            set pole [expr {10 ** ($f0 + $share * ($f1 - $f0))}]
            set sign [expr {[lindex $reals 0] < 0 ? -1.0 : 1.0}]
            return [list [expr {$sign * $dc}] $pole]
        }
    }
    error "single_pole: the response never falls 3 dB below its first point"
}

# Triode law through points {vsg vsd id}: the large-signal conductance
# id/vsd = beta (vsg - vth - k vsd/2), fitted by least squares. k is 1 for
# the square law. Returns {beta vth k}.
proc model::triode_fit {points} {
    if {[llength $points] < 3} {
        error "triode_fit needs at least three points"
    }
    set rows {}
    foreach point $points {
        lassign $point vsg vsd id
        if {$vsd <= 0 || $id <= 0} {
            error "triode_fit: point {$point} is not a conducting PMOS"
        }
        lappend rows [list $vsg $vsd 1.0 [expr {$id / $vsd}]]
    }
    lassign [least_squares $rows] a b c
    if {$a <= 0} {
        error "triode_fit: the conductance does not rise with Vsg"
    }
    return [list $a [expr {-$c / $a}] [expr {-2.0 * $b / $a}]]
}

# Least squares of y = sum of c_i x_i over rows {x_1 .. x_n y}, by the
# normal equations and Gaussian elimination with partial pivoting.
proc model::least_squares {rows} {
    set n [expr {[llength [lindex $rows 0]] - 1}]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            set normal($i,$j) $sum
        }
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $n} {incr i} {
            if {abs($normal($i,$column)) > abs($normal($pivot,$column))} {
                set pivot $i
            }
        }
        if {abs($normal($pivot,$column)) < 1e-300} {
            error "least_squares: the points do not spread in every variable"
        }
        for {set j 0} {$j <= $n} {incr j} {
            lassign [list $normal($column,$j) $normal($pivot,$j)] first second
            set normal($column,$j) $second
            set normal($pivot,$j) $first
        }
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {$normal($i,$column) / $normal($column,$column)}]
            for {set j $column} {$j <= $n} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) - $factor * $normal($column,$j)}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result [expr {$normal($i,$n) / $normal($i,$i)}]
    }
    return $result
}

# Least-squares slope of y against x over |x - centre| <= span.
proc model::slope_at {xs ys centre span} {
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        if {abs($x - $centre) <= $span} {
            incr n
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
            set sxx [expr {$sxx + $x * $x}]
            set sxy [expr {$sxy + $x * $y}]
        }
    }
    if {$n < 2 || $n * $sxx - $sx * $sx <= 0} {
        error "slope_at: fewer than two points within $span of $centre"
    }
    return [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
}

# Linear interpolation of y at x on an ascending grid.
proc model::value_at {xs ys x} {
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set x0 [lindex $xs [expr {$index - 1}]]
        set x1 [lindex $xs $index]
        if {$x >= $x0 && $x <= $x1} {
            set y0 [lindex $ys [expr {$index - 1}]]
            set y1 [lindex $ys $index]
            return [expr {$x1 == $x0 ? $y0 : $y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "value_at: $x lies outside [lindex $xs 0] to [lindex $xs end]"
}

# Where |y| first falls to half its value at start, walking from start
# up (direction 1) or down (-1) an ascending grid, interpolated.
proc model::half_point {xs ys start direction} {
    set reference [expr {abs([value_at $xs $ys $start])}]
    if {$reference <= 0} {
        error "half_point: zero at $start"
    }
    set target [expr {$reference / 2.0}]
    set count [llength $xs]
    set indices {}
    for {set index 0} {$index < $count} {incr index} {
        set x [lindex $xs $index]
        if {($direction > 0 && $x >= $start) || ($direction < 0 && $x <= $start)} {
            lappend indices $index
        }
    }
    if {$direction < 0} {
        set indices [lreverse $indices]
    }
    set previous {}
    foreach index $indices {
        set x [lindex $xs $index]
        set y [expr {abs([lindex $ys $index])}]
        if {$y <= $target} {
            if {$previous eq {}} {
                return $x
            }
            lassign $previous px py
            return [expr {$px + ($x - $px) * ($py - $target) / ($py - $y)}]
        }
        set previous [list $x $y]
    }
    error "half_point: |y| never falls to half of $reference from $start"
}

# Time constant of a first-order recovery after a step at step_time: the
# time from the largest deviation to where the deviation from the final
# value (the mean of the last tenth) has fallen by e.
proc model::time_constant {times values step_time} {
    if {[llength $times] != [llength $values] || [llength $times] < 10} {
        error "time_constant needs equal lists of at least ten points"
    }
    set end [lindex $times end]
    set start [lindex $times 0]
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $end - 0.1 * ($end - $start)} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    set final [expr {$sum / $count}]
    set peak_time {}
    set peak 0.0
    foreach time $times value $values {
        if {$time >= $step_time && abs($value - $final) > abs($peak)} {
            set peak [expr {$value - $final}]
            set peak_time $time
        }
    }
    if {$peak_time eq {} || $peak == 0} {
        error "time_constant: no deviation after $step_time s"
    }
    set target [expr {abs($peak) / exp(1.0)}]
    set previous {}
    foreach time $times value $values {
        if {$time < $peak_time} {
            continue
        }
        set deviation [expr {abs($value - $final)}]
        if {$deviation <= $target} {
            lassign $previous pt pd
            set crossing [expr {$pt + ($time - $pt) * ($pd - $target) / ($pd - $deviation)}]
            return [expr {$crossing - $peak_time}]
        }
        set previous [list $time $deviation]
    }
    error "time_constant: the deviation never falls by e"
}

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
proc model::write_parameters {parameters path} {
    set pairs {}
    dict for {name value} $parameters {
        lappend pairs ".$name\([format %.9g $value]\)"
    }
    set channel [open $path w]
    puts $channel "// Written by tcl/model.tcl from the block runs of this corner"
    puts $channel "`define HUAB_PARAMETERS [join $pairs {, }]"
    close $channel
}

proc model::compile {folder parameters_file {offset 0.0}} {
    variable root
    file mkdir $folder
    set output [file join $folder huab_tb.vvp]
    # The parameter file goes first, so that its macro reaches the testbench
    exec iverilog -g2012 -DHUAB_INPUT_OFFSET=$offset -o $output [file normalize $parameters_file] \
        [file join $root model huab.sv] [file join $root model huab_tb.sv] 2>@1
    return $output
}

# Runs the compiled model with plusargs and returns its samples as a dict.
proc model::run {program folder name arguments} {
    set out [file join $folder $name.out]
    set plusargs [list +out=$out]
    dict for {key value} $arguments {
        lappend plusargs +$key=$value
    }
    set log [exec vvp -n $program {*}$plusargs 2>@1]
    if {[regexp -nocase {error|cannot} $log]} {
        error "model run $name: $log"
    }
    return [measure::read_data $out {vin vout preamp gate_a gate_b}]
}

# Amplitude of the carrier in one column over [from, to].
proc model::carrier_amplitude {data name from to} {
    variable carrier
    lindex [measure::fourier [dict get $data scale] [dict get $data $name] $carrier 1 $from $to] 0
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
proc model::bench {} {
    variable root
    variable pi
    variable carrier
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set: the model bench runs under signoff"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set vdd $::env(SIGNOFF_VDD)
    set decks [file join $root benches model]

    # channel on transistors
    set deck [compose [file join $decks channel.sp] $header $netlist {imbalance 0.01} \
        [file join $folder channel.sp]]
    set channel [printed [simulate $deck]]
    set channel_gain [value $channel gain_db]

    # preamp, gain stage and balancing pair with the gates held
    set deck [compose [file join $decks open_loop.sp] $header $netlist {} \
        [file join $folder open_loop.sp]]
    set open [printed [simulate $deck]]
    set response [measure::read_data [file join $folder open_loop.out] \
        {preamp_re preamp_im gain_stage_re gain_stage_im}]
    lassign [single_pole [dict get $response scale] [dict get $response preamp_re] \
        [dict get $response preamp_im]] preamp_gain preamp_pole
    lassign [single_pole [dict get $response scale] [dict get $response gain_stage_re] \
        [dict get $response gain_stage_im]] stage_gain stage_pole
    set points {}
    for {set index 0} {$index < 6} {incr index} {
        foreach side {a b} {
            lappend points [list [value $open vsg_$side $index] [value $open vsd_$side $index] \
                [value $open id_$side $index]]
        }
    }
    lassign [triode_fit $points] beta vth vsd_factor
    set gate_cap [expr {-[value $open gate_cap]}]
    if {$gate_cap <= 0} {
        error "the gate capacitance reads [value $open gate_cap] F, not a capacitance"
    }
    set vout_low [value $open vout_limit 0]
    set vout_high [value $open vout_limit 1]
    if {$vout_low > $vout_high} {
        lassign [list $vout_high $vout_low] vout_low vout_high
    }

    # loopgm at the channel's operating point
    set values [dict create \
        out_cm  [value $channel out_cm_v] vg_cm [value $channel vg_cm_v] \
        cmc     [value $channel cmc_v]    pdn   [value $channel pdn_v] \
        boost_n [value $channel boost_n_v] ibn  [expr {abs([value $channel loopgm_bias_a])}]]
    set deck [compose [file join $decks loopgm.sp] $header $netlist $values \
        [file join $folder loopgm.sp]]
    simulate $deck
    set transfer [measure::read_data [file join $folder loopgm_transfer.out] {gate_a gate_b}]
    set differential {}
    foreach a [dict get $transfer gate_a] b [dict get $transfer gate_b] {
        lappend differential [expr {($a - $b) / 2.0}]
    }
    set inputs [dict get $transfer scale]
    set loop_gm [slope_at $inputs $differential 0.0 0.01]
    set loop_current [expr {abs([value_at $inputs $differential 0.3] - [value_at $inputs $differential -0.3]) / 2.0}]
    set vg_cm [dict get $values vg_cm]
    set up [measure::read_data [file join $folder loopgm_up.out] {gate_a}]
    set down [measure::read_data [file join $folder loopgm_down.out] {gate_a}]
    set hold [measure::read_data [file join $folder loopgm_hold.out] {gate_a}]
    set gate_high [half_point [dict get $up scale] [dict get $up gate_a] $vg_cm 1]
    set gate_low [half_point [dict get $down scale] [dict get $down gate_a] $vg_cm -1]
    set gate_leak [expr {-[slope_at [dict get $hold scale] [dict get $hold gate_a] $vg_cm 0.05]}]

    # parameters of this corner
    set parameters [dict create \
        PREAMP_GAIN        $preamp_gain \
        PREAMP_POLE_HZ     $preamp_pole \
        GAIN_STAGE_GAIN    $stage_gain \
        GAIN_STAGE_POLE_HZ $stage_pole \
        VCM_V              [value $open vcm_v] \
        VOUT_LOW_V         $vout_low \
        VOUT_HEADROOM_V    [expr {$vdd - $vout_high}] \
        LOOP_GM_S          $loop_gm \
        LOOP_CURRENT_A     $loop_current \
        GATE_LEAK_S        [expr {max($gate_leak, 0.0)}] \
        GATE_CAP_F         $gate_cap \
        GATE_CM_VSG_V      [expr {$vdd - $vg_cm}] \
        GATE_LOW_V         $gate_low \
        GATE_HEADROOM_V    [expr {$vdd - $gate_high}] \
        PAIR_BETA_A_V2     $beta \
        PAIR_VTH_V         $vth \
        PAIR_VSD_FACTOR    $vsd_factor]
    set parameters_file [file join $folder huab_parameters.svh]
    write_parameters $parameters $parameters_file
    set program [compile $folder $parameters_file]

    # model figures
    set period [expr {1.0 / $carrier}]
    set gain_run [run $program $folder gain \
        [dict create supply $vdd imbalance 0.01 carrier 1e-3 record_ms 18.9 stop_ms 20.1]]
    set from 0.019
    set to [expr {$from + 22 * $period}]
    set model_gain [expr {20.0 * log10([carrier_amplitude $gain_run vout $from $to]
        / [carrier_amplitude $gain_run vin $from $to])}]

    set step_run [run $program $folder crossover \
        [dict create supply $vdd imbalance 0.01 step_ms 20 step_imbalance 1e-4 record_ms 19.5 stop_ms 35]]
    set tau [time_constant [dict get $step_run scale] [dict get $step_run preamp] 0.020]
    set crossover [expr {1.0 / (2.0 * $pi * $tau)}]

    foreach sign {pos neg} imbalance {0.01 -0.01} {
        set ripple_run [run $program $folder feedthrough_$sign \
            [dict create supply $vdd imbalance $imbalance ripple 1e-3 ripple_ms 20 record_ms 20.9 stop_ms 22.1]]
        set from 0.021
        set to [expr {$from + 22 * $period}]
        set feedthrough($sign) [expr {20.0 * log10([carrier_amplitude $ripple_run vout $from $to] / 1e-3)
            - $model_gain}]
    }

    puts [format "preamp_gain = %.6g" $preamp_gain]
    puts [format "preamp_pole_mhz = %.6g" [expr {$preamp_pole / 1e6}]]
    puts [format "gain_stage_gain = %.6g" $stage_gain]
    puts [format "gain_stage_pole_mhz = %.6g" [expr {$stage_pole / 1e6}]]
    puts [format "loop_gm_ns = %.6g" [expr {$loop_gm * 1e9}]]
    puts [format "loop_current_na = %.6g" [expr {$loop_current * 1e9}]]
    puts [format "gate_cap_pf = %.6g" [expr {$gate_cap * 1e12}]]
    puts [format "gate_range_low_v = %.6g" $gate_low]
    puts [format "gate_range_high_v = %.6g" $gate_high]
    puts [format "pair_beta = %.6g" $beta]
    puts [format "pair_vth_v = %.6g" $vth]
    puts [format "pair_vsd_factor = %.6g" $vsd_factor]
    puts [format "channel_gain_db = %.6g" $channel_gain]
    puts [format "gain_db = %.6g" $model_gain]
    puts [format "gain_error_db = %.6g" [expr {abs($model_gain - $channel_gain)}]]
    puts [format "fc_hz = %.6g" $crossover]
    puts [format "feedthrough_pos_db = %.6g" $feedthrough(pos)]
    puts [format "feedthrough_neg_db = %.6g" $feedthrough(neg)]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::bench} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
