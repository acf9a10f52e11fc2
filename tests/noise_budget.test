# ============================================================================
# noise_budget.test: known-answer tests of the noise budget
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. tcl noise_budget.tcl]
source $script
set cases [file join $here cases noise_budget]
set scratch [makeDirectory noise_budget_scratch]

proc case {name} {
    return [file join $::cases $name]
}

# Core devices of the hand-written extracted subckt, by class
proc core_classes {path} {
    set classes {}
    dict for {instance device} [noise_budget::read_subckt $path huab_core] {
        lappend classes $instance [noise_budget::classify_core [dict get $device nodes] [dict get $device model]]
    }
    return $classes
}

# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

test thermal-1 {a 1 kohm resistor at 300 K gives 4.07 nV/rtHz} -body {
    format %.3f [expr {1e9 * [noise_budget::thermal_density 1000 300]}]
} -result 4.070

test thermal-2 {thermal noise grows as the root of resistance} -body {
    format %.3f [expr {1e9 * [noise_budget::thermal_density 4000 300]}]
} -result 8.141

test power-1 {3 and 4 nV/rtHz add in power to 5 nV/rtHz} -body {
    format %.6f [expr {1e9 * [noise_budget::power_sum {3e-9 4e-9}]}]
} -result 5.000000

test power-2 {one source alone is its own sum} -body {
    format %.6f [expr {1e9 * [noise_budget::power_sum {7e-9}]}]
} -result 7.000000

test supply-1 {10 uV/rtHz through -80 dB gives 1 nV/rtHz} -body {
    format %.6f [expr {1e9 * [noise_budget::supply_term 10e-6 -80]}]
} -result 1.000000

test supply-2 {10 uV/rtHz through -60 dB gives 10 nV/rtHz} -body {
    format %.6f [expr {1e9 * [noise_budget::supply_term 10e-6 -60]}]
} -result 10.000000

test largest-1 {the larger of two sources is found in either order} -body {
    list [noise_budget::largest {pair 6.8e-9 gain 7.5e-9}] [noise_budget::largest {gain 7.5e-9 pair 6.8e-9}]
} -result {gain gain}

test largest-2 {the largest of several is found wherever it stands} -body {
    list [noise_budget::largest {bridge 4e-9 loads 2.7e-9 pair 6.8e-9}] \
        [noise_budget::largest {pair 6.8e-9 bridge 4e-9 loads 2.7e-9}]
} -result {pair pair}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

test read-1 {a missing file fails} -body {
    noise_budget::read_figures [case absent.out]
} -returnCodes error -match glob -result {no file *absent.out}

test read-2 {a garbled line fails and is quoted} -body {
    noise_budget::read_figures [case garbled.out]
} -returnCodes error -match glob -result {*garbled.out line 10 is garbled: 'gain 2.0000000000e+00'}

test read-3 {a nan fails} -body {
    noise_budget::read_figures [case nan.out]
} -returnCodes error -match glob -result {*nan.out line 5: onoise_total_r.xbridge.r1 is nan}

test read-4 {a file without ngspice's total fails} -body {
    noise_budget::device_totals [noise_budget::read_figures [case no_total.out]] no_total.out
} -returnCodes error -result {no_total.out has no onoise_total}

test sources-1 {components of a source are not counted again} -body {
    lassign [noise_budget::device_totals [noise_budget::read_figures [case sources.out]] sources.out] total sources
    list $total [dict keys $sources]
} -result {5.0000000000e-06 {m.xdut.xgain.xamp.xm1.msky130_fd_pr__nfet_01v8 r.xbridge.r1}}

test sources-2 {sources that add to ngspice's total pass} -body {
    lassign [noise_budget::device_totals [noise_budget::read_figures [case sources.out]] sources.out] total sources
    format %.3e [noise_budget::check_total $sources $total]
} -result 5.000e-06

test sources-3 {sources that miss ngspice's total by 17% fail} -body {
    lassign [noise_budget::device_totals [noise_budget::read_figures [case apart.out]] apart.out] total sources
    noise_budget::check_total $sources $total
} -returnCodes error -match glob -result {the device contributions add to 5e-06 V, ngspice's total is 6e-06 V*}

# ----------------------------------------------------------------------------
# Classification
# ----------------------------------------------------------------------------

test classify-1 {extracted core devices by model and gate net} -body {
    core_classes [case core.spice]
} -result {X0 tail X1 pair X2 pair X3 balancing X4 balancing X5 loads X6 capacitor X7 dummies X8 dummies X9 other X10 other CW0 capacitor}

test classify-2 {a schematic core is not taken for the extracted one} -body {
    noise_budget::check_extracted [noise_budget::read_subckt [case schematic_core.spice] huab_core] schematic_core.spice
} -returnCodes error -match glob -result {huab_core in schematic_core.spice is not the extracted layout (XPRE is a preamp)}

test classify-3 {a cells file without the core fails} -body {
    noise_budget::read_subckt [case sources.out] huab_core
} -returnCodes error -match glob -result {*sources.out has no subckt huab_core}

test block-1 {noise sources map to blocks by instance} -body {
    set core [dict create X1 {class pair} X5 {class loads}]
    lmap name {r.xbridge.r3 m.xdut.xcore.x1.msky130_fd_pr__pfet_01v8_lvt r.xdut.xcore.x5.x0.rbody
        r.xdut.xgain.xnet.xrfp8.rbody m.xdut.xloop.xm9.msky130_fd_pr__nfet_01v8
        m.xdut.xcm.xm35.msky130_fd_pr__nfet_01v8 m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8 rbias} {
        noise_budget::block_of $name $core
    }
} -result {bridge pair loads gain loop loop bias bias}

test block-2 {a source outside every block fails} -body {
    noise_budget::block_of m.xdut.xspare.xm1.msky130_fd_pr__nfet_01v8 {}
} -returnCodes error -result {noise source m.xdut.xspare.xm1.msky130_fd_pr__nfet_01v8 maps to no block}

test block-3 {a core source with no device in the subckt fails} -body {
    noise_budget::block_of m.xdut.xcore.x99.msky130_fd_pr__pfet_01v8 [dict create X1 {class pair}]
} -returnCodes error -match glob -result {*X99 is not a device of the extracted huab_core}

test noisy-1 {a load resistor that makes no noise fails} -body {
    set core [dict create X1 {model sky130_fd_pr__pfet_01v8_lvt class pair} \
        X5 {model sky130_fd_pr__res_high_po_2p85 class loads} X8 {model sky130_fd_pr__res_high_po_2p85 class dummies}]
    noise_budget::check_noisy $core {X1 1e-17 X5 0.0 X8 0.0} run.out
} -returnCodes error -result {core device X5 (sky130_fd_pr__res_high_po_2p85, loads) makes no noise in run.out}

test noisy-2 {a dummy that makes no noise passes} -body {
    set core [dict create X1 {model sky130_fd_pr__pfet_01v8_lvt class pair} X8 {model sky130_fd_pr__res_high_po_2p85 class dummies}]
    noise_budget::check_noisy $core {X1 1e-17} run.out
} -result {}

# ----------------------------------------------------------------------------
# Run conditions
# ----------------------------------------------------------------------------

set nominal {corner tt vdd 1.8 temp 27 param {imbalance 0.01 mc_mm_switch 0}}

test conditions-1 {a psr run at another imbalance fails} -body {
    noise_budget::check_conditions $nominal {corner tt vdd 1.8 temp 27 param {imbalance 0.005 mc_mm_switch 1}}
} -returnCodes error -result {the psr run is at imbalance 0.005, the noise run at 0.01}

test conditions-2 {a psr mismatch sample at the opposite imbalance passes} -body {
    noise_budget::check_conditions $nominal {corner tt vdd 1.8 temp 27 param {imbalance -0.01 mc_mm_switch 1}}
} -result {}

test conditions-3 {a psr run at another corner fails} -body {
    noise_budget::check_conditions $nominal {corner slow_cold vdd 1.62 temp -20 param {imbalance 0.01 mc_mm_switch 0}}
} -returnCodes error -result {the psr run is at corner slow_cold, the noise run at tt}

test conditions-4 {the title line, the seed and the last value of each parameter are read} -body {
    set conditions [noise_budget::run_conditions [case run/psr/spec/psr/tt_imbalance_-0.01_sample_2/run.sp]]
    list [dict get $conditions corner] [dict get $conditions vdd] [dict get $conditions temp] \
        [dict get $conditions param imbalance] [dict get $conditions param mc_mm_switch] [dict get $conditions seed]
} -result {tt 1.8 27 -0.01 1 2}

test conditions-5 {a deck without signoff's title line fails} -body {
    noise_budget::run_conditions [case schematic_core.spice]
} -returnCodes error -match glob -result {*schematic_core.spice does not begin with signoff's title line*}

test conditions-6 {a noise run that is a mismatch sample fails} -body {
    noise_budget::check_conditions {corner tt vdd 1.8 temp 27 param {imbalance 0.01 mc_mm_switch 1}} \
        {corner tt vdd 1.8 temp 27 param {imbalance 0.01 mc_mm_switch 1}}
} -returnCodes error -result {the noise run is a mismatch sample}

# ----------------------------------------------------------------------------
# Worst supply rejection sample
# ----------------------------------------------------------------------------

proc worst_of {name} {
    set worst [noise_budget::worst_psr [case $name/spec/psr] $::nominal]
    list [dict get $worst psr_db] [dict get $worst imbalance] [dict get $worst sample] [dict get $worst count]
}

test worst-1 {the larger psr_db of two runs is found in either order} -body {
    list [noise_budget::worst_run {sample_1 -70.5 sample_2 -64.2}] [noise_budget::worst_run {sample_2 -64.2 sample_1 -70.5}]
} -result {sample_2 sample_2}

test worst-2 {the worst of several is found wherever it stands} -body {
    list [noise_budget::worst_run {a -80 b -75 c -90}] [noise_budget::worst_run {c -90 a -80 b -75}] \
        [noise_budget::worst_run {b -75 c -90 a -80}]
} -result {b b b}

test worst-3 {the worst sample is at -1%, beside better nominal runs and another corner} -body {
    worst_of run/psr
} -result {-8.0000000000e+01 -0.01 2 2}

test worst-4 {the worst sample is at +1%} -body {
    worst_of psr_swapped
} -result {-7.8000000000e+01 0.01 1 2}

test worst-5 {a sample without its log fails} -body {
    worst_of psr_missing
} -returnCodes error -match glob -result {no file *psr_missing/spec/psr/tt_imbalance_-0.01_sample_1/run.log}

test worst-6 {a garbled psr_db fails} -body {
    worst_of psr_garbled
} -returnCodes error -match glob -result {*tt_imbalance_-0.01_sample_1/run.log line 5: psr_db holds '-8.0000000000e+01dB', which is not a number}

test worst-7 {a sample log without psr_db fails} -body {
    worst_of psr_truncated
} -returnCodes error -match glob -result {*tt_imbalance_-0.01_sample_1/run.log has no psr_db}

test worst-8 {a gap in the samples fails} -body {
    worst_of psr_gap
} -returnCodes error -match glob -result {*: the samples at imbalance -0.01 are 1, 3, not 1 to 2}

test worst-9 {a psr run without mismatch samples fails} -body {
    worst_of psr_nominal
} -returnCodes error -match glob -result {*psr_nominal/spec/psr has no mismatch samples at tt*}

test worst-10 {a sample drawn with another seed fails} -body {
    worst_of psr_seed
} -returnCodes error -match glob -result {*tt_imbalance_-0.01_sample_1 is not sign-off's draw of sample 1 (seed 7)}

test worst-11 {a missing psr bench folder fails} -body {
    worst_of absent
} -returnCodes error -match glob -result {no psr bench folder *absent/spec/psr}

# ----------------------------------------------------------------------------
# Whole budget
# ----------------------------------------------------------------------------
# The hand-written run has a gain of 1000 over a 100 Hz band, so each
# source's band total in volts is its input density times 1e4.

set run_noise [case run/noise/spec/noise/tt]
set run_psr [case run/psr/spec/psr]

test budget-1 {blocks of a hand-written run at their known densities} -body {
    set budget [noise_budget::budget $run_noise $run_psr]
    set densities {}
    foreach row [dict get $budget rows] {
        lappend densities [lindex $row 0] [format %.2f [expr {1e9 * sqrt([lindex $row 2])}]]
    }
    list $densities [format %.3f [expr {1e9 * [dict get $budget total]}]] [dict get $budget largest]
} -result [list {bridge 4.07 balancing 2.00 pair 3.00 loads 4.00 tail 1.00 gain 6.00 loop 0.00 bias 0.00 dummies 0.00 supply 1.00} \
    [format %.3f [expr {sqrt(4.0703548 ** 2 + 2 ** 2 + 3 ** 2 + 4 ** 2 + 1 + 6 ** 2 + 1)}]] gain]

test budget-2 {the table names its generator, runs and figures} -body {
    set output [file join $scratch table.rst]
    exec tclsh $script $run_noise $run_psr $output
    set channel [open $output r]
    set text [read $channel]
    close $channel
    set wanted [list \
        "signoff sim signoff/huab.toml noise --corner tt --out tests/cases/noise_budget/run/noise\n" \
        "signoff sim signoff/huab.toml psr --corner tt --out tests/cases/noise_budget/run/psr\n" \
        "   * - Supply, 10 uV/rtHz at -80.00 dB (worst mismatch sample)\n     - 1.00\n" \
        "   * - Total\n     - 9.14\n     - 100.0\n"]
    set paragraph [string map {\n " "} $text]
    list [string first ".. Generated file, do not edit. Written by tcl/noise_budget.tcl" $text] \
        {*}[lmap line $wanted {expr {[string first $line $text] > 0}}] \
        [expr {[string first "largest contributor is the gain stage (gainamp, gainreplica, gainfb), with 43.1%" $paragraph] > 0}] \
        [expr {[string first "worst of 2 mismatch samples at each of +1% and -1% imbalance, -80.00 dB (sample 2 at -1%)" $paragraph] > 0}]
} -result {0 1 1 1 1 1 1}

test budget-3 {the script exits non-zero on a missing run} -body {
    exec tclsh $script [case absent] $run_psr [file join $scratch absent.rst]
} -returnCodes error -match glob -result {noise_budget: no file *absent/noise_budget.out}

test budget-4 {the script exits non-zero without its arguments} -body {
    exec tclsh $script $run_noise
} -returnCodes error -match glob -result {noise_budget: usage: *}

cleanupTests
