# ============================================================================
# characteristics.tcl: datasheet characteristics from a sign-off run
# ============================================================================
# Usage: tclsh tcl/characteristics.tcl VALUES_CSV OUTPUT_RST
# VALUES_CSV is spec/values.csv of `signoff run signoff/huab.toml`.

package require Tcl 8.6
package require csv

namespace eval characteristics {
    # row  parameter  conditions  limit  source
    variable rows {
        gain                     "Gain, bridge signal to VOUT"           "22 kHz, ±1% imbalance"                          "44 to 48"  extracted
        function                 "Gain after start-up"                   "1 mV peak carrier from power-up, ±1%"           "44 to 48"  extracted
        thd                      "THD"                                   "2 mV peak, harmonics 2 to 5"                    "≤ -60"     extracted
        thd_mismatch             "THD with mismatch"                     "2 mV peak, 30 samples per corner"               "≤ -60"     extracted
        thd_mismatch_low_supply  "THD with mismatch, 1.62 V"             "fast_hot at 1.62 V, 30 samples"                 "≤ -60"     extracted
        sampled_gain             "Gain into the sampling capacitor"      "2 pF reset to VSS, 2.6 us track, 8 samples per period" "44 to 48"  extracted
        sampled_thd              "THD into the sampling capacitor"       "2 pF reset to VSS, 2.6 us track, harmonics 2 and 3" "≤ -60"     extracted
        noise                    "Input noise density"                   "21.5 to 22.5 kHz, bridge included"              "≤ 20"      extracted
        dynamic_range            "Dynamic range"                         "2 mV peak against the noise in 1 kHz"           "≥ 70"      extracted
        psr_balanced             "Supply rejection, mismatch off"        "VDD and VBR together, 22 kHz, ±1%"              "≤ -84"     extracted
        psr                      "Supply rejection with mismatch"        "as above, 30 samples per corner"                "≤ -64"     extracted
        psr_unbalanced           "Plain bridge feedthrough"              "no channel, ±1%"                                "none"      bench
        psr_below_carrier        "Rejection against the plain bridge"    "worst from 20 Hz to 50 kHz, ±1%, mismatch off"  "≤ 0"       extracted
        loop_crossover           "Balance loop crossover"                "±1%"                                            "≤ 200"     extracted
        loop_crossover_fast_cold "Balance loop crossover, ff cold"       "-20 C, 1.62 and 1.98 V, low RC"                 "≤ 200"     extracted
        loop_phase_margin        "Balance loop phase margin"             "±1%"                                            "≥ 60"      extracted
        amplifier_stability      "Gain stage and gate CM loop margin"    "least of the two loops"                         "≥ 60"      extracted
        bias_loop_stability      "Bias core and VG_CM replica margin"    "least of the two loops"                         "≥ 60"      extracted
        startup                  "Start-up time"                         "10 us and 1 ms supply ramps, output within 5 mV" "≤ 10"     extracted
        startup_part_imbalance   "Start-up time, part imbalance"         "0, ±0.3%, ±0.5%, both ramps"                    "≤ 10"      extracted
        startup_after_outage     "Start-up after a supply outage"        "100 us at 0 V, 10 us and 1 ms returns, ±1%"     "≤ 10"      extracted
        bias_startup             "Bias settling"                         "within 5% after the supply ramp"                "≤ 1000"    extracted
        overload_gain            "Gain error after overload"             "10 ms after 5 ms of 20 mV peak, -1%"            "≤ 0.5"     extracted
        overload_balance         "Balance after overload"                "residual back within 5 mV at VOUT, -1%"         "≤ 10"      extracted
        vbr_step_settle          "Settling after a VBR step"             "5% of VBR up and down, VOUT within 5 mV, -1%"   "≤ 10"      extracted
        bias_restart_settle      "Settling after IBIAS returns"          "IBIAS at zero for 5 ms, VOUT within 5 mV, -1%"  "≤ 10"      extracted
        power                    "Power, bridge excluded"                "1.8 V"                                          "≤ 0.5"     extracted
        model_gain               "Model gain error"                      "22 kHz, against the transistors"                "≤ 0.5"     model
        model_crossover          "Model loop crossover"                  "+1%, block runs of the corner"                  "≤ 200"     model
        model_crossover_match    "Model crossover error"                 "against the loop bench, +1%"                    "≤ 10"      model
        model_feedthrough        "Model feedthrough error"               "against psr with mismatch off, ±1%"             "≤ 3"       model
    }
}

# Reads values.csv into a dict: row -> list of {where value unit}.
proc characteristics::read_values {path} {
    if {![file exists $path]} {
        error "no values file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the values header"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        # A statistic row's where holds a comma, so it comes quoted.
        if {[catch {csv::split $line} fields]} {
            error "$path line $number is not CSV: $fields"
        }
        if {[llength $fields] != 5} {
            error "$path line $number has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit
        if {![string is double -strict $value]} {
            error "$path line $number: '$value' is not a number"
        }
        dict lappend values $row [list $where $value $unit]
    }
    return $values
}

# Least, typical and greatest of one row's values. Typical is the mean of
# the tt runs with no mismatch sample and no other temperature or supply,
# or empty when there is none.
proc characteristics::summary {entries} {
    if {[llength $entries] == 0} {
        error "no values to summarise"
    }
    set least {}
    set greatest {}
    set typical {}
    foreach entry $entries {
        lassign $entry where value
        if {$least eq {} || $value < $least} {
            set least $value
        }
        if {$greatest eq {} || $value > $greatest} {
            set greatest $value
        }
        set words [split $where]
        if {[lindex $words 0] eq "tt" && ![string match *sample* $where]
                && ![string match *temp=* $where] && ![string match *vdd=* $where]} {
            lappend typical $value
        }
    }
    set mean {}
    if {[llength $typical] > 0} {
        set mean [expr {[tcl::mathop::+ {*}$typical] / double([llength $typical])}]
    }
    return [list $least $mean $greatest]
}

proc characteristics::number {value} {
    if {$value eq {}} {
        return "n/a"
    }
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 100} {
        return [format %.0f $value]
    } elseif {$magnitude >= 10} {
        return [format %.1f $value]
    } elseif {$magnitude >= 1} {
        return [format %.2f $value]
    }
    return [format %.3g $value]
}

proc characteristics::write {values output} {
    variable rows
    set lines {}
    lappend lines ".. Generated file, do not edit. Written by tcl/characteristics.tcl"
    lappend lines "   (make characteristics) from spec/values.csv of"
    lappend lines "   signoff run signoff/huab.toml, the run that make test makes."
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    foreach heading {Parameter Conditions Min Typ Max Unit Limit Source} {
        lappend lines "   [expr {$heading eq "Parameter" ? "*" : " "}] - $heading"
    }
    foreach {row parameter conditions limit source} $rows {
        if {![dict exists $values $row]} {
            error "the run has no values for row $row"
        }
        set entries [dict get $values $row]
        lassign [summary $entries] least typical greatest
        set unit [lindex $entries 0 2]
        set cells [list $parameter $conditions [number $least] [number $typical] \
            [number $greatest] $unit $limit $source]
        set first 1
        foreach cell $cells {
            lappend lines "   [expr {$first ? "*" : " "}] - $cell"
            set first 0
        }
    }
    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv input output
    if {$output eq ""} {
        puts stderr "usage: tclsh tcl/characteristics.tcl VALUES_CSV OUTPUT_RST"
        exit 2
    }
    if {[catch {characteristics::write [characteristics::read_values $input] $output} message]} {
        puts stderr "characteristics: $message"
        exit 1
    }
}
