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

# Points {vsg vsd id} of id = beta (vov vsd - k vsd^2 / 2).
proc triode_points {beta vth k} {
    set points {}
    foreach vsg {0.9 1.0 1.1} {
        foreach vsd {0.005 0.015} {
            set id [expr {$beta * (($vsg - $vth) * $vsd - $k * $vsd * $vsd / 2.0)}]
            lappend points [list $vsg $vsd $id]
        }
    }
    return $points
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

# ----------------------------------------------------------------------------
# Balancing pair
# ----------------------------------------------------------------------------

test triode_fit-1 {square law} -body {
    lassign [model::triode_fit [triode_points 0.5 0.8 1.0]] beta vth k
    list [near $beta 0.5 1e-9] [near $vth 0.8 1e-9] [near $k 1.0 1e-6]
} -result {1 1 1}

test triode_fit-2 {weaker drain dependence} -body {
    lassign [model::triode_fit [triode_points 0.25 0.7 0.2]] beta vth k
    list [near $beta 0.25 1e-9] [near $vth 0.7 1e-9] [near $k 0.2 1e-6]
} -result {1 1 1}

test triode_fit-3 {a point with no current fails} -body {
    model::triode_fit {{1.0 0.01 0} {1.1 0.01 1e-3} {0.9 0.02 1e-3}}
} -returnCodes error -match glob -result {*not a conducting PMOS*}

test least_squares-1 {exact plane} -body {
    set rows {}
    foreach x {0 1 2 3} y {1 0 2 5} {
        lappend rows [list $x $y 1.0 [expr {2.0 * $x - 3.0 * $y + 0.5}]]
    }
    lmap value [model::least_squares $rows] {format %.6f $value}
} -result {2.000000 -3.000000 0.500000}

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

cleanupTests
