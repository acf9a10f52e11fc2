# ============================================================================
# offset_budget.test: known-answer tests of the offset budget
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl offset_budget.tcl]
set scratch [makeDirectory offset_budget_scratch]

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set pfet {sky130_fd_pr__pfet_01v8_lvt l=2 w=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.03 nrs=0.03 sa=0 sb=0 sd=0 mult=1 m=1}
set nfet {sky130_fd_pr__nfet_01v8 l=20 w=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1}
set netlist [join [list \
    ".subckt amp VDD VSS INP INN OUTP OUTN" \
    "XM1 OUTN INP tail VDD $pfet" \
    "XM2 OUTP INN tail VDD $pfet" \
    "XR1 VSS OUTN VSS sky130_fd_pr__res_high_po_2p85 l=29.25 mult=1 m=1" \
    "XM3 tail bias VDD VDD $pfet" \
    ".ends amp" \
    "" \
    ".subckt fold VSS fold_a GA" \
    "XM1 GA fold_a VSS VSS $nfet" \
    "c1 GA VSS 10f" \
    ".ends fold"] \n]
set groups {
    pair   "Pair"    {amp}   {pfet_01v8_lvt}
    loads  "Loads"   {amp}   {res_high_po}
    fold   "Fold"    {fold}  *
}

proc cells {} {
    set path [write [file join $::scratch cells.spice] $::netlist]
    return [offset_budget::read_cells $path]
}

# ----------------------------------------------------------------------------
# Device classes
# ----------------------------------------------------------------------------

test class-1 {kit devices by model, without the width suffix} -body {
    lmap line [list "XM1 OUTN INP tail VDD $pfet" "XM3 GA fold_a s1 VSS $nfet" \
                    "XR1 a b VSS sky130_fd_pr__res_high_po_2p85 l=29.25 mult=1 m=1" \
                    "XR2 a b VSS sky130_fd_pr__res_high_po w=1 l=200 mult=1 m=1" \
                    "XC1 GA VBR sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1" \
                    "xnet OUTP OUTN VCM VOUT sum_p sum_n VSS gainfb" "c1 GA VSS 10f"] {
        offset_budget::device_class $line
    }
} -result {pfet_01v8_lvt nfet_01v8 res_high_po res_high_po cap_mim_m3_1 {} {}}

test class-2 {a resistor with two nodes fails} -body {
    offset_budget::device_class "XR1 a b sky130_fd_pr__res_high_po_2p85 l=29.25"
} -returnCodes error -match glob -result {kit device line * has 2 nodes, not 3}

test class-3 {a MOS with three nodes fails} -body {
    offset_budget::device_class "XM1 d g s sky130_fd_pr__nfet_01v8 l=1 w=1"
} -returnCodes error -match glob -result {kit device line * has 3 nodes, not 4}

test cells-1 {a missing netlist fails} -body {
    offset_budget::read_cells [file join $scratch absent.spice]
} -returnCodes error -match glob -result {no file *absent.spice}

test cells-2 {a kit device outside a subckt fails} -body {
    offset_budget::read_cells [write [file join $scratch top.spice] "XM1 GA fold_a VSS VSS $nfet\n"]
} -returnCodes error -match glob -result {*kit device outside a subckt*}

test cells-3 {a subckt without .ends fails} -body {
    offset_budget::read_cells [write [file join $scratch open.spice] ".subckt fold a b\nXM1 a b VSS VSS $nfet\n"]
} -returnCodes error -match glob -result {*subckt fold has no .ends}

test groups-1 {every device falls in one group} -body {
    offset_budget::classify [cells] $groups
} -result {{} pair pair loads pair {} {} {} fold {} {}}

test groups-2 {a device in no group fails} -body {
    offset_budget::classify [cells] [lrange $groups 0 7]
} -returnCodes error -match glob -result {device in fold falls in 0 groups*}

test groups-3 {a device in two groups fails} -body {
    offset_budget::classify [cells] [concat $groups {again "Again" {amp} *}]
} -returnCodes error -match glob -result {device in amp falls in 2 groups*}

# ----------------------------------------------------------------------------
# Switched netlists
# ----------------------------------------------------------------------------

test switch-1 {a cell with nothing kept gets its own switch, a split cell its other models' parameters} -body {
    set lines [cells]
    set text [offset_budget::switch_cells $lines [offset_budget::classify $lines $groups] {pair}]
    list [regexp -all {\.param } $text] \
        [regexp {\.subckt fold VSS fold_a GA\n\.param MC_MM_SWITCH=0\n} $text] \
        [regexp {\.subckt amp VDD VSS INP INN OUTP OUTN\n\.param sw_mm_sky130_fd_pr__res_high_po=0\n\.param sw_mm_sky130_fd_pr__res_generic_po_head=0\nXM1 } $text]
} -result {3 1 1}

test switch-2 {keeping the loads zeroes the pair's threshold term} -body {
    set lines [cells]
    set text [offset_budget::switch_cells $lines [offset_budget::classify $lines $groups] {loads fold}]
    list [regexp -all {\.param } $text] [regexp {\n\.param sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt=0\nXM1 } $text]
} -result {1 1}

test switch-3 {with every group kept the netlist is unchanged} -body {
    set lines [cells]
    expr {[offset_budget::switch_cells $lines [offset_budget::classify $lines $groups] {pair loads fold}] eq $netlist}
} -result 1

test switch-5 {a model split between kept and dropped groups fails} -body {
    set lines [cells]
    offset_budget::switch_cells $lines {{} a x b a {} {} {} c {} {}} {a}
} -returnCodes error -result {cell amp holds pfet_01v8_lvt devices both in and out of the kept groups}

# The kit's draws must follow instance order whatever the switch, and the
# local switch must reach every level of a kit subckt.
proc kit_currents {name cells switch} {
    set kit $::env(PDK_ROOT)/sky130A/libs.tech/combined
    set text [list "* switch test $name" ".param MC_MM_SWITCH=$switch" ".param MC_PR_SWITCH=0" \
        ".param mismatch_factor=1" ".param corner_factor=1" ".param process_mc_factor=1"]
    foreach file {continuous/parameters_fet_tt continuous/parameters_res_nom continuous/parameters_cap_nom
                  continuous/models_global continuous/models_fet continuous/models_resistors
                  continuous/models_capacitors corners/tt corners/tt/specialized_cells
                  rescap/res_typical__cap_typical rescap/res_typical__cap_typical__lin} {
        lappend text ".include $kit/$file.spice"
    }
    lappend text ".option seed=3" $cells "vg g 0 0.5"
    foreach index {1 2 3} cell {first middle last} {
        lappend text "vd$index d$index 0 0.9" "vr$index r$index 0 0.9" "x$index d$index r$index g 0 $cell"
    }
    lappend text ".control" "set num_threads=1" "set numdgt=10" "op"
    foreach index {1 2 3} {
        lappend text "print -i(vd$index)" "print -i(vr$index)"
    }
    lappend text ".endc" ".end"
    set deck [write [file join $::scratch kit $name.sp] [join $text \n]]
    catch {exec ngspice -b $deck 2>@1} log
    set values [lmap {-> value} [regexp -all -inline -line {^-i\(v\w+\) = (\S+)$} $log] {set value}]
    if {[llength $values] != 6} {
        error "ngspice gave [llength $values] currents for $name:\n$log"
    }
    return $values
}

test switch-4 {ngspice: switched devices are nominal and every other draw is kept} -body {
    set cells {}
    foreach cell {first middle last} {
        lappend cells ".subckt $cell d r g VSS" "XM1 d g VSS VSS $nfet" \
            "XR1 r VSS VSS sky130_fd_pr__res_high_po_2p85 l=10 mult=1 m=1" ".ends $cell"
    }
    set lines [offset_budget::read_cells [write [file join $scratch kit cells.spice] [join $cells \n]]]
    set keys [offset_budget::classify $lines {outer "" {first last} * fet "" {middle} {nfet_01v8} res "" {middle} {res_high_po}}]
    set on [kit_currents on [join $cells \n] 1]
    set nominal [kit_currents nominal [join $cells \n] 0]
    set off [kit_currents off [offset_budget::switch_cells $lines $keys {outer}] 1]
    set split [kit_currents split [offset_budget::switch_cells $lines $keys {outer fet}] 1]
    list [expr {[lindex $on 0] != [lindex $nominal 0] && [lindex $on 1] != [lindex $nominal 1]}] \
        [expr {[lrange $off 0 1] eq [lrange $on 0 1] && [lrange $off 4 5] eq [lrange $on 4 5]}] \
        [expr {[lrange $off 2 3] eq [lrange $nominal 2 3]}] \
        [expr {[lrange $split 0 2] eq [lrange $on 0 2] && [lrange $split 4 5] eq [lrange $on 4 5]}] \
        [expr {[lindex $split 3] eq [lindex $nominal 3]}]
} -result {1 1 1 1 1}

# ----------------------------------------------------------------------------
# Shares
# ----------------------------------------------------------------------------

test shares-1 {each share is its run less the nominal, and the rest is the interaction} -body {
    set result [offset_budget::shares {full -351.0 nominal -34.0 pair -250.0 loads -80.0 loopgm 10.0} {pair loads loopgm}]
    lmap key {pair loads loopgm nominal interaction} {format %.1f [dict get $result $key]}
} -result {-216.0 -46.0 44.0 -34.0 -99.0}

test shares-2 {shares that add up leave no interaction} -body {
    set result [offset_budget::shares {full -270.0 nominal -30.0 pair -200.0 loads -100.0} {pair loads}]
    format %.3f [dict get $result interaction]
} -result 0.000

test shares-3 {a missing run fails} -body {
    offset_budget::shares {full -300.0 nominal -30.0 pair -200.0} {pair loads}
} -returnCodes error -result {no run loads}

test sigma-1 {the spread of 1 to 5 is 1.581} -body {
    format %.4f [offset_budget::sigma {1 2 3 4 5}]
} -result 1.5811

test sigma-2 {a spread does not follow the sign or the mean} -body {
    format %.4f [offset_budget::sigma {-105 -102 -100}]
} -result 2.5166

test sigma-3 {one value has no spread} -body {
    offset_budget::sigma {4}
} -returnCodes error -result {a spread needs two values or more}

# ----------------------------------------------------------------------------
# Worst sample
# ----------------------------------------------------------------------------

proc sample {bench corner imbalance number psr {switch 1} {seed ""}} {
    if {$seed eq ""} {
        set seed $number
    }
    set folder [file join $bench ${corner}_imbalance_${imbalance}_sample_$number]
    write $folder/run.sp "* run at $corner, 1.8 V, 27 C\n.param MC_MM_SWITCH=$switch\n.option seed=$seed\n.param imbalance=$imbalance\n"
    write $folder/run.log "residual_uv = -1.0e+02\npsr_db = $psr\n"
    return $folder
}

proc bench {name values} {
    set bench [file join $::scratch $name spec psr]
    file delete -force $bench
    foreach {imbalance number psr} $values {
        sample $bench tt $imbalance $number $psr
    }
    return $bench
}

test worst-1 {the least rejection is found in either order} -body {
    set first [bench first {0.01 1 -80.0 0.01 2 -74.1 -0.01 1 -76.0 -0.01 2 -79.0}]
    set second [bench second {0.01 1 -74.1 0.01 2 -80.0 -0.01 1 -79.0 -0.01 2 -76.0}]
    list [dict get [offset_budget::worst_sample $first tt] sample] [dict get [offset_budget::worst_sample $first tt] imbalance] \
        [dict get [offset_budget::worst_sample $second tt] sample] [dict get [offset_budget::worst_sample $second tt] imbalance]
} -result {2 0.01 1 0.01}

test worst-2 {the worst can be at the negative sign} -body {
    set bench [bench negative {0.01 1 -80.0 0.01 2 -78.0 -0.01 1 -76.0 -0.01 2 -73.5}]
    set worst [offset_budget::worst_sample $bench tt]
    list [dict get $worst sample] [dict get $worst imbalance] [dict get $worst psr_db]
} -result {2 -0.01 -73.5}

test worst-3 {a run without mismatch fails} -body {
    set bench [bench nominal {0.01 1 -80.0 -0.01 1 -76.0}]
    sample $bench tt 0.01 2 -70.0 0
    sample $bench tt -0.01 2 -70.0
    offset_budget::worst_sample $bench tt
} -returnCodes error -match glob -result {*is not a mismatch sample}

test worst-4 {a sample with another seed fails} -body {
    set bench [bench seed {0.01 1 -80.0 -0.01 1 -76.0}]
    sample $bench tt 0.01 2 -70.0 1 7
    sample $bench tt -0.01 2 -70.0
    offset_budget::worst_sample $bench tt
} -returnCodes error -match glob -result {*is not sign-off's draw of sample 2}

test worst-5 {a garbled psr figure fails} -body {
    set bench [bench garbled {0.01 1 -80.0 -0.01 1 -76.0}]
    write [file join $bench tt_imbalance_0.01_sample_1 run.log] "psr_db = -8o.0\n"
    offset_budget::worst_sample $bench tt
} -returnCodes error -match glob -result {*psr_db holds '-8o.0', which is not a number}

test worst-6 {a log without psr fails} -body {
    set bench [bench missing {0.01 1 -80.0 -0.01 1 -76.0}]
    write [file join $bench tt_imbalance_-0.01_sample_1 run.log] "residual_uv = -1.0e+02\n"
    offset_budget::worst_sample $bench tt
} -returnCodes error -match glob -result {*run.log has no psr_db}

test worst-7 {a corner without samples fails} -body {
    set bench [bench empty {0.01 1 -80.0 -0.01 1 -76.0}]
    offset_budget::worst_sample $bench slow_cold
} -returnCodes error -match glob -result {*has no mismatch samples at slow_cold*}

cleanupTests
