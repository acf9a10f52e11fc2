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

# Composes a deck from its folder into the run folder, runs it and
# returns its printed values.
proc model::block {deck values} {
    set output [file join $::env(SIGNOFF_DIR) [file tail $deck]]
    compose $deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $values $output
    printed [simulate $output]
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

# Gain of a one-pole section with the given pole whose magnitude equals the
# response's at f, signed by the response's real part at its first point.
# Each stage's gain is taken at the carrier rather than at 1 kHz, since the
# gain stage's response need not be flat below its pole.
proc model::matched_gain {frequencies reals imaginaries pole f} {
    if {[llength $frequencies] < 2 || [llength $reals] != [llength $frequencies]
            || [llength $imaginaries] != [llength $frequencies]} {
        error "matched_gain needs equal lists of at least two points"
    }
    if {$pole <= 0} {
        error "matched_gain: the pole must be positive"
    }
    set magnitudes {}
    foreach re $reals im $imaginaries {
        lappend magnitudes [expr {hypot($re, $im)}]
    }
    set sign [expr {[lindex $reals 0] < 0 ? -1.0 : 1.0}]
    expr {$sign * [value_at $frequencies $magnitudes $f] * hypot(1.0, $f / $pole)}
}

# Balancing pair law id = beta (veff - k vsd / 2) vsd, with the smoothed
# overdrive veff = s ln(1 + exp((vsg - vth) / s)), from the two sides of
# the balanced pair, each {vsg vsd id gm rds} with gm and rds small-signal.
# Returns {beta vth s k}.
#
# The two sides sit at about 0.28 V and 0.10 V of smoothed overdrive, where
# a square law cannot give both conductances and slopes, so s is fitted as
# well. k comes from id/vsd - 1/rds = beta k vsd / 2 on the weak side,
# whose larger vsd conditions it and which carries the triode term of the
# supply feedthrough at either sign of imbalance. beta, vth and s then give
# both sides' id exactly, since the balance point sets that term too, and
# the weak side's gm exactly, since that side carries most of the bridge's
# slope. The strong side's gm and rds are left over.
proc model::pair_fit {sides} {
    if {[llength $sides] != 2} {
        error "pair_fit needs the two sides of the pair"
    }
    set points {}
    foreach side $sides {
        if {[llength $side] != 5} {
            error "pair_fit: side {$side} is not {vsg vsd id gm rds}"
        }
        foreach number $side {
            if {![string is double -strict $number]} {
                error "pair_fit: '$number' is not a number"
            }
        }
        lassign $side vsg vsd id gm rds
        if {$vsd <= 0 || $id <= 0 || $gm <= 0 || $rds <= 0} {
            error "pair_fit: side {$side} is not a conducting PMOS in triode"
        }
        lappend points $side
    }
    lassign [lsort -real -decreasing -index 0 $points] strong_side weak_side
    if {[lindex $strong_side 0] == [lindex $weak_side 0]} {
        error "pair_fit: both sides sit at one Vsg"
    }
    lassign $weak_side vsg vsd id gm rds
    set beta_k [expr {2.0 * ($id / $vsd - 1.0 / $rds) / $vsd}]

    # beta veff (from id / vsd) and beta dveff/dvsg (from gm) of each side
    foreach name {strong weak} side [list $strong_side $weak_side] {
        lassign $side vsg vsd id gm
        set $name [list $vsg [expr {$id / $vsd + $beta_k * $vsd / 2.0}] [expr {$gm / $vsd}]]
    }
    lassign $weak vsg_weak level_weak slope_weak

    # s by bisection, where the weak side's law also gives the strong level
    set low [expr {1e-6 * $level_weak / $slope_weak}]
    set high [expr {$level_weak / $slope_weak * (1.0 - 1e-9)}]
    if {[pair_excess $strong $weak $low] >= 0} {
        error "pair_fit: the strong side conducts less than the weak side's slope extrapolates, so no smoothed threshold fits"
    }
    if {[pair_excess $strong $weak $high] <= 0} {
        error "pair_fit: the strong side conducts too little for any smoothed threshold"
    }
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[pair_excess $strong $weak $middle] > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set s [expr {($low + $high) / 2.0}]
    lassign [pair_weak_law $weak $s] beta vth
    return [list $beta $vth $s [expr {$beta_k / $beta}]]
}

# beta and vth that give the weak side {vsg level slope} its level and
# slope for smoothing voltage s. With x = (vsg - vth) / s, level / slope
# = s ln(1 + e^x) (1 + e^-x), which rises with x from s.
proc model::pair_weak_law {weak s} {
    lassign $weak vsg level slope
    set target [expr {$level / ($slope * $s)}]
    set low -50.0
    set high [expr {max(50.0, 2.0 * $target)}]
    for {set step 0} {$step < 200} {incr step} {
        set x [expr {($low + $high) / 2.0}]
        set softplus [expr {$x > 30 ? $x : log(1.0 + exp($x))}]
        if {$softplus * (1.0 + exp(-$x)) > $target} {
            set high $x
        } else {
            set low $x
        }
    }
    set x [expr {($low + $high) / 2.0}]
    set beta [expr {$slope * (1.0 + exp(-$x))}]
    return [list $beta [expr {$vsg - $s * $x}]]
}

# Strong side's level from the weak side's law with smoothing s, less its
# own level.
proc model::pair_excess {strong weak s} {
    lassign [pair_weak_law $weak $s] beta vth
    lassign $strong vsg level
    set x [expr {($vsg - $vth) / $s}]
    set veff [expr {$x > 40 ? $vsg - $vth : $s * log(1.0 + exp($x))}]
    expr {$beta * $veff - $level}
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
# Comparisons
# ----------------------------------------------------------------------------
# Largest |model - reference| over pairs {model reference}.
proc model::worst_difference {pairs} {
    if {[llength $pairs] == 0} {
        error "worst_difference: no pairs to compare"
    }
    set worst 0.0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "worst_difference: {$pair} is not a pair"
        }
        lassign $pair model reference
        if {![string is double -strict $model] || ![string is double -strict $reference]} {
            error "worst_difference: {$pair} is not a pair of numbers"
        }
        set worst [expr {max($worst, abs($model - $reference))}]
    }
    return $worst
}

# |model - reference| in percent of the reference.
proc model::percent_error {model reference} {
    if {![string is double -strict $model] || ![string is double -strict $reference]} {
        error "percent_error: '$model' against '$reference' is not a pair of numbers"
    }
    if {$reference == 0} {
        error "percent_error: the reference is zero"
    }
    expr {100.0 * abs($model - $reference) / abs($reference)}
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
    set vdd $::env(SIGNOFF_VDD)
    set decks [file join $root benches model]
    set imbalance 0.01

    # Transistor references: the channel's gain and supply rejection at
    # both signs, and the loop bench's crossover
    set channel [block [file join $decks channel.sp] [dict create imbalance $imbalance]]
    set loop_deck [file join $root benches loop.sp]
    block $loop_deck [dict create imbalance $imbalance]
    set response [measure::read_data [file join $folder loop.out] {returned injected}]
    set loop [measure::injection_loop [dict get $response returned] [dict get $response injected]]
    set loop_fc [dict get [measure::loop_margins [dict get $response scale] $loop] fc]

    # core into gainfb, and the balancing pair at balance
    set core [block [file join $decks core.sp] [dict create imbalance $imbalance]]
    set response [measure::read_data [file join $folder core.out] {preamp_re preamp_im}]
    lassign [single_pole [dict get $response scale] [dict get $response preamp_re] \
        [dict get $response preamp_im]] preamp_gain preamp_pole
    set preamp_gain [matched_gain [dict get $response scale] [dict get $response preamp_re] \
        [dict get $response preamp_im] $preamp_pole $carrier]
    set sides {}
    foreach side {a b} {
        lappend sides [list [value $core vsg_$side] [value $core vsd_$side] [value $core id_$side] \
            [value $core gm_$side] [value $core rds_$side]]
    }
    lassign [pair_fit $sides] beta vth smoothing vsd_factor
    set out_cm [value $core out_cm_v]

    # gain stage at the preamp's output common mode
    set stage [block [file join $decks gain_stage.sp] [dict create out_cm $out_cm]]
    set response [measure::read_data [file join $folder gain_stage.out] {gain_stage_re gain_stage_im}]
    lassign [single_pole [dict get $response scale] [dict get $response gain_stage_re] \
        [dict get $response gain_stage_im]] stage_gain stage_pole
    set stage_gain [matched_gain [dict get $response scale] [dict get $response gain_stage_re] \
        [dict get $response gain_stage_im] $stage_pole $carrier]
    set vout_low [value $stage vout_limit 0]
    set vout_high [value $stage vout_limit 1]
    if {$vout_low > $vout_high} {
        lassign [list $vout_high $vout_low] vout_low vout_high
    }

    # loopgm into the gates, balanced by a servo in place of the preamp
    set gates [block [file join $decks gates.sp] [dict create imbalance $imbalance out_cm $out_cm \
        cm_ripple_mag [value $core out_cm_ripple_mag] cm_ripple_deg [value $core out_cm_ripple_deg]]]
    set gate_cap [value $gates gate_cap]
    if {$gate_cap <= 0} {
        error "the gate capacitance reads $gate_cap F, not a capacitance"
    }
    set gate_mean [expr {([value $gates gate_a_v] + [value $gates gate_b_v]) / 2.0}]
    set gate_share [expr {([value $gates gate_share_a] + [value $gates gate_share_b]) / 2.0}]
    set gate_spread [expr {[value $gates gate_b_v] - [value $gates gate_a_v]}]
    if {abs($gate_spread) < 1e-3} {
        error "the gates bench's gates sit within 1 mV of each other, so the share has no slope"
    }
    set share_slope [expr {([value $gates gate_share_a] - [value $gates gate_share_b]) / $gate_spread}]

    # The quadrature part of the gates' ripple is a current from the VDD
    # side of loopgm and gatecm into the gate capacitance.
    set quadrature [expr {([value $gates gate_quadrature_a] + [value $gates gate_quadrature_b]) / 2.0}]
    set gate_supply [expr {2.0 * $pi * $carrier * $gate_cap * $quadrature}]

    # loopgm's large-signal range at the same operating point
    set values [dict create \
        out_cm  $out_cm                     vg_cm [value $gates vg_cm_v] \
        cmc     [value $gates cmc_v]        pdn   [value $gates pdn_v] \
        boost_n [value $gates boost_n_v]    ibn   [expr {abs([value $gates loopgm_bias_a])}]]
    block [file join $decks loopgm.sp] $values
    set transfer [measure::read_data [file join $folder loopgm_transfer.out] {gate_a gate_b}]
    set differential {}
    foreach a [dict get $transfer gate_a] b [dict get $transfer gate_b] {
        lappend differential [expr {($a - $b) / 2.0}]
    }
    set inputs [dict get $transfer scale]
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
        PREAMP_CM_GAIN     [value $core preamp_cm] \
        PREAMP_SUPPLY_GAIN [value $core preamp_supply] \
        INPUT_CM_V         [value $core input_cm_v] \
        SUPPLY_V           $vdd \
        GAIN_STAGE_GAIN    $stage_gain \
        GAIN_STAGE_POLE_HZ $stage_pole \
        STAGE_SUPPLY_GAIN  [value $stage supply_re] \
        STAGE_SUPPLY_S     [expr {[value $stage supply_im] / (2.0 * $pi * $carrier)}] \
        VCM_V              [value $stage vcm_v] \
        VOUT_LOW_V         $vout_low \
        VOUT_HEADROOM_V    [expr {$vdd - $vout_high}] \
        LOOP_GM_S          [value $gates gate_gm] \
        LOOP_CURRENT_A     $loop_current \
        GATE_LEAK_S        [expr {max($gate_leak, 0.0)}] \
        GATE_CAP_F         $gate_cap \
        GATE_SUPPLY_SHARE  $gate_share \
        GATE_SHARE_SLOPE_V $share_slope \
        GATE_SUPPLY_S      $gate_supply \
        GATE_CM_GM_S       [value $gates gate_cm_gm] \
        GATE_CM_VSG_V      [expr {$vdd - $gate_mean}] \
        GATE_LOW_V         $gate_low \
        GATE_HEADROOM_V    [expr {$vdd - $gate_high}] \
        PAIR_BETA_A_V2     $beta \
        PAIR_VTH_V         $vth \
        PAIR_SMOOTHING_V   $smoothing \
        PAIR_VSD_FACTOR    $vsd_factor]
    set parameters_file [file join $folder huab_parameters.svh]
    write_parameters $parameters $parameters_file
    set program [compile $folder $parameters_file]

    # model figures
    set period [expr {1.0 / $carrier}]
    set gain_run [run $program $folder gain \
        [dict create supply $vdd imbalance $imbalance carrier 1e-3 record_ms 18.9 stop_ms 20.1]]
    set from 0.019
    set to [expr {$from + 22 * $period}]
    set model_gain [expr {20.0 * log10([carrier_amplitude $gain_run vout $from $to]
        / [carrier_amplitude $gain_run vin $from $to])}]

    set step_run [run $program $folder crossover \
        [dict create supply $vdd imbalance $imbalance step_ms 20 step_imbalance 1e-4 record_ms 19.5 stop_ms 35]]
    set tau [time_constant [dict get $step_run scale] [dict get $step_run preamp] 0.020]
    set crossover [expr {1.0 / (2.0 * $pi * $tau)}]

    set pairs {}
    foreach sign {pos neg} factor {1 -1} index {0 1} {
        set ripple_run [run $program $folder feedthrough_$sign \
            [dict create supply $vdd imbalance [expr {$factor * $imbalance}] ripple 1e-3 \
                ripple_ms 20 record_ms 20.9 stop_ms 22.1]]
        set from 0.021
        set to [expr {$from + 22 * $period}]
        set feedthrough($sign) [expr {20.0 * log10([carrier_amplitude $ripple_run vout $from $to] / 1e-3)
            - $model_gain}]
        set psr($sign) [value $channel psr_db $index]
        lappend pairs [list $feedthrough($sign) $psr($sign)]
    }
    set channel_gain [value $channel gain_db 0]

    puts [format "preamp_gain = %.6g" $preamp_gain]
    puts [format "preamp_pole_mhz = %.6g" [expr {$preamp_pole / 1e6}]]
    puts [format "gain_stage_gain = %.6g" $stage_gain]
    puts [format "gain_stage_pole_mhz = %.6g" [expr {$stage_pole / 1e6}]]
    puts [format "loop_gm_ns = %.6g" [expr {[value $gates gate_gm] * 1e9}]]
    puts [format "loop_current_na = %.6g" [expr {$loop_current * 1e9}]]
    puts [format "gate_cap_pf = %.6g" [expr {$gate_cap * 1e12}]]
    puts [format "gate_supply_share = %.6g" $gate_share]
    puts [format "gate_share_slope = %.6g" $share_slope]
    puts [format "gate_range_low_v = %.6g" $gate_low]
    puts [format "gate_range_high_v = %.6g" $gate_high]
    puts [format "pair_beta = %.6g" $beta]
    puts [format "pair_vth_v = %.6g" $vth]
    puts [format "pair_smoothing_mv = %.6g" [expr {$smoothing * 1e3}]]
    puts [format "pair_vsd_factor = %.6g" $vsd_factor]
    puts [format "channel_gain_db = %.6g" $channel_gain]
    puts [format "gain_db = %.6g" $model_gain]
    puts [format "gain_error_db = %.6g" [expr {abs($model_gain - $channel_gain)}]]
    puts [format "loop_fc_hz = %.6g" $loop_fc]
    puts [format "fc_hz = %.6g" $crossover]
    puts [format "fc_error_pct = %.6g" [percent_error $crossover $loop_fc]]
    puts [format "psr_pos_db = %.6g" $psr(pos)]
    puts [format "psr_neg_db = %.6g" $psr(neg)]
    puts [format "feedthrough_pos_db = %.6g" $feedthrough(pos)]
    puts [format "feedthrough_neg_db = %.6g" $feedthrough(neg)]
    puts [format "feedthrough_error_db = %.6g" [worst_difference $pairs]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::bench} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
