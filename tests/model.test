# ============================================================================
# model.test: known-answer tests of the model bench's fits
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl model.tcl]
set pi [expr {acos(-1.0)}]
set scratch [makeDirectory model_scratch]

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# H = gain / (1 + j f / pole) on a log grid from 1 kHz.
proc one_pole {gain pole} {
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set step 0} {$step <= 100} {incr step} {
        set f [expr {1e3 * 10 ** ($step / 20.0)}]
        set norm [expr {1.0 + ($f / $pole) ** 2}]
        lappend frequencies $f
        lappend reals [expr {$gain / $norm}]
        lappend imaginaries [expr {-$gain * $f / $pole / $norm}]
    }
    return [list $frequencies $reals $imaginaries]
}

# One side {vsg vsd id gm rds} of the pair law
# id = beta (s ln(1 + exp((vsg - vth) / s)) - k vsd / 2) vsd.
proc pair_side {beta vth s k vsg vsd} {
    set x [expr {($vsg - $vth) / $s}]
    set veff [expr {$s * log(1.0 + exp($x))}]
    set sigma [expr {exp($x) / (1.0 + exp($x))}]
    list $vsg $vsd [expr {$beta * ($veff - $k * $vsd / 2.0) * $vsd}] \
        [expr {$beta * $sigma * $vsd}] [expr {1.0 / ($beta * ($veff - $k * $vsd))}]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Responses
# ----------------------------------------------------------------------------

test single_pole-1 {gain and pole of a one-pole response} -body {
    lassign [single_pole_case 12.0 2e6] gain pole
    list [near $gain 12.0 1e-3] [near [expr {$pole / 2e6}] 1.0 0.01]
} -setup {
    proc single_pole_case {gain pole} {
        model::single_pole {*}[one_pole $gain $pole]
    }
} -result {1 1}

test single_pole-2 {an inverting response keeps its sign} -body {
    lassign [model::single_pole {*}[one_pole -8.0 5e5]] gain pole
    list [near $gain -8.0 1e-3] [near [expr {$pole / 5e5}] 1.0 0.01]
} -result {1 1}

test single_pole-3 {a flat response has no pole} -body {
    model::single_pole {1e3 1e4 1e5} {2 2 2} {0 0 0}
} -returnCodes error -match glob -result {*never falls 3 dB*}

test matched_gain-1 {a one-pole response gives its own gain} -body {
    lassign [one_pole -12.0 2e6] frequencies reals imaginaries
    format %.4f [model::matched_gain $frequencies $reals $imaginaries 2e6 22e3]
} -result -12.0000

test matched_gain-2 {a response 10% up at the carrier gives 10% more gain} -body {
    format %.4f [model::matched_gain {1e3 1e4 22e3 1e5} {20.0 21.0 22.0 23.0} {0 0 0 0} 1e12 22e3]
} -result 22.0000

test matched_gain-3 {a carrier outside the response fails} -body {
    model::matched_gain {1e3 1e4} {20.0 21.0} {0 0} 1e6 22e3
} -returnCodes error -match glob -result {*outside*}

# ----------------------------------------------------------------------------
# Balancing pair
# ----------------------------------------------------------------------------

test pair_fit-1 {the law of both sides is found again} -body {
    set sides [list [pair_side 0.55 0.81 0.07 0.7 1.10 0.0057] [pair_side 0.55 0.81 0.07 0.7 0.92 0.0146]]
    lassign [model::pair_fit $sides] beta vth s k
    list [near $beta 0.55 1e-4] [near $vth 0.81 1e-4] [near $s 0.07 1e-4] [near $k 0.7 1e-3]
} -result {1 1 1 1}

test pair_fit-2 {the weak side first gives the same law} -body {
    set sides [list [pair_side 0.4 0.75 0.05 0.2 0.86 0.02] [pair_side 0.4 0.75 0.05 0.2 1.05 0.006]]
    lassign [model::pair_fit $sides] beta vth s k
    list [near $beta 0.4 1e-4] [near $vth 0.75 1e-4] [near $s 0.05 1e-4] [near $k 0.2 1e-3]
} -result {1 1 1 1}

test pair_fit-3 {a slope that falls with Vsg has no smoothed threshold} -body {
    model::pair_fit {{1.1 0.0057 8.9e-4 2.0e-3 6.4} {0.92 0.0146 8.9e-4 9.0e-3 17.1}}
} -returnCodes error -match glob -result {*conducts less than the weak side's slope extrapolates*}

test pair_fit-4 {a side with no current fails} -body {
    model::pair_fit {{1.1 0.0057 0 3.1e-3 6.4} {0.92 0.0146 8.9e-4 6.5e-3 17.1}}
} -returnCodes error -match glob -result {*not a conducting PMOS*}

test pair_fit-5 {a missing or garbled side fails} -body {
    list [catch {model::pair_fit {{1.1 0.0057 8.9e-4 3.1e-3 6.4}}}] \
        [catch {model::pair_fit {{1.1 0.0057 8.9e-4 3.1e-3} {0.92 0.0146 8.9e-4 6.5e-3 17.1}}}] \
        [catch {model::pair_fit {{1.1 0.0057 8.9e-4 3.1e-3 6.4} {0.92 0.0146 8.9e-4 6.5e-3 x17}}}]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

test slope_at-1 {slope of a line within a span} -body {
    format %.6f [model::slope_at {-0.2 -0.1 0 0.1 0.2 0.5} {9 -0.3 0 0.3 9 9} 0.0 0.15]
} -result 3.000000

test value_at-1 {interpolation, and outside the grid} -body {
    list [model::value_at {0 1 2} {0 10 40} 1.5] [catch {model::value_at {0 1 2} {0 10 40} 3}]
} -result {25.0 1}

# A source whose current falls linearly from 2 nA at 1.0 V to 0 at 1.4 V.
set grid {}
set current {}
for {set step 0} {$step <= 200} {incr step} {
    set x [expr {$step * 0.01}]
    lappend grid $x
    lappend current [expr {$x < 1.0 ? 2e-9 : max(0.0, 2e-9 * (1.4 - $x) / 0.4)}]
}

test half_point-1 {walking up} -body {
    format %.4f [model::half_point $grid $current 0.8 1]
} -result 1.2000

test half_point-2 {walking down from the same start finds a different edge} -body {
    set mirrored {}
    foreach x $grid {
        lappend mirrored [expr {$x > 1.0 ? -2e-9 : -max(0.0, 2e-9 * ($x - 0.6) / 0.4)}]
    }
    format %.4f [model::half_point $grid $mirrored 1.5 -1]
} -result 0.8000

test half_point-3 {never falling fails} -body {
    model::half_point {0 1 2} {1 1 1} 0.5 1
} -returnCodes error -match glob -result {*never falls to half*}

test time_constant-1 {first-order recovery, 1 ms} -body {
    set times {}
    set values {}
    for {set step 0} {$step <= 2000} {incr step} {
        set t [expr {$step * 10e-6}]
        lappend times $t
        lappend values [expr {$t < 2e-3 ? 0.1 : 0.1 + 0.5 * exp(-($t - 2e-3) / 1e-3)}]
    }
    format %.3f [expr {[model::time_constant $times $values 2e-3] * 1e3}]
} -result 1.000

test time_constant-2 {a negative step gives the same time constant} -body {
    set times {}
    set values {}
    for {set step 0} {$step <= 2000} {incr step} {
        set t [expr {$step * 10e-6}]
        lappend times $t
        lappend values [expr {$t < 2e-3 ? 0.0 : -0.5 * exp(-($t - 2e-3) / 2.5e-3)}]
    }
    format %.2f [expr {[model::time_constant $times $values 2e-3] * 1e3}]
} -result 2.50

# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------

test worst_difference-1 {the larger error in either order} -body {
    list [format %.3f [model::worst_difference {{-76.7 -77.9} {-74.0 -77.9}}]] \
        [format %.3f [model::worst_difference {{-74.0 -77.9} {-76.7 -77.9}}]]
} -result {3.900 3.900}

test worst_difference-2 {a sign error counts in full} -body {
    model::worst_difference {{1.5 -1.5}}
} -result 3.0

test worst_difference-3 {no pairs, or a garbled one, fails} -body {
    list [catch {model::worst_difference {}}] [catch {model::worst_difference {{-76.7 nan}}}] \
        [catch {model::worst_difference {{-76.7}}}]
} -result {1 1 1}

test percent_error-1 {ten percent either side} -body {
    list [format %.3f [model::percent_error 124.0 112.7]] [format %.3f [model::percent_error 101.43 112.7]]
} -result {10.027 10.000}

test percent_error-2 {a zero or garbled reference fails} -body {
    list [catch {model::percent_error 1.0 0}] [catch {model::percent_error 1.0 abc}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Decks and logs
# ----------------------------------------------------------------------------

test compose-1 {header first, absolute includes, parameters replaced} -body {
    set deck [write_file block.sp "* block deck\n.include ../lib.spice\n.param vdd=1.8 gauge_dtemp=0 out_cm=0.5 width=2\nr1 a 0 1k\n.end\n"]
    set output [model::compose $deck /h.spice /n.spice {out_cm 0.61} [file join $::scratch run.sp]]
    split [read_file $output] \n
} -result [list {* block deck} {.include "/h.spice"} {.include "/n.spice"} \
    ".include \"[file normalize [file join [file dirname $scratch] lib.spice]]\"" \
    {.param out_cm=0.61 width=2} {r1 a 0 1k} .end ""]

test compose-2 {a value with no parameter to set fails} -body {
    set deck [write_file block2.sp "* block deck\n.param vdd=1.8\n.end\n"]
    model::compose $deck /h.spice /n.spice {ibn 1n} [file join $::scratch run2.sp]
} -returnCodes error -match glob -result {*has no .param ibn*}

test compose-3 {a missing deck fails} -body {
    model::compose [file join $::scratch none.sp] /h.spice /n.spice {} [file join $::scratch run3.sp]
} -returnCodes error -match glob -result {no deck *}

test printed-1 {values in order} -body {
    set values [model::printed "x\nvsg_a = 1.0e+00\nnoise\nvsg_a = 9.0e-01\ngain_db = 46.1\n"]
    list [model::value $values vsg_a 1] [model::value $values gain_db]
} -result {9.0e-01 46.1}

test printed-2 {a missing value fails} -body {
    model::value [model::printed "gain_db = 46.1\n"] gate_cap
} -returnCodes error -match glob -result {no printed value gate_cap*}

test printed-3 {a garbled value fails} -body {
    model::printed "gain_db = 4x6\n"
} -returnCodes error -match glob -result {*is not a number*}

test printed-4 {nan fails} -body {
    model::printed "vn_nv = nan\n"
} -returnCodes error -match glob -result {*is not a number*}

test check_log-1 {a fatal model check fails the run} -body {
    model::check_log "Checking parameters\nFatal: Vsat at current temperature is not positive.\n" x.sp
} -returnCodes error -match glob -result {x.sp: ngspice reported 'Fatal'}

test check_log-2 {a transient operating point fails the run} -body {
    model::check_log "Note: Starting dynamic gmin stepping\nTransient op started\n" x.sp
} -returnCodes error -match glob -result {*Transient op*}

test check_log-3 {a clean log passes} -body {
    model::check_log "Doing analysis at TEMP = 27\ngain_db = 46.1\n" x.sp
} -result {}

test write_parameters-1 {one macro of named parameters} -body {
    set path [file join $::scratch parameters.svh]
    model::write_parameters {PREAMP_GAIN 8.5 GATE_CAP_F 2.1e-11} $path
    lindex [split [read_file $path] \n] 1
} -result {`define HUAB_PARAMETERS .PREAMP_GAIN(8.5), .GATE_CAP_F(2.1e-11)}

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

test gate_share-1 {the gates follow VBR ripple less their share} -body {
    set folder [file join $::scratch gate_share]
    set parameters [file join $::scratch gate_share.svh]
    model::write_parameters {GATE_SUPPLY_SHARE 0.01} $parameters
    set program [model::compile $folder $parameters]
    set data [model::run $program $folder ripple \
        {supply 1.8 imbalance 0 ripple 1e-3 ripple_ms 1 record_ms 1.9 stop_ms 3.1}]
    set amplitude [model::carrier_amplitude $data gate_a 0.002 [expr {0.002 + 22 / 22e3}]]
    format %.5f [expr {$amplitude / 1e-3}]
} -result 0.99000

cleanupTests
