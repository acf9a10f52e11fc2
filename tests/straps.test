# ============================================================================
# straps.test: known-answer tests of the strap resistance measurement
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout strap_resistance.tcl]
set cases [file join $here cases straps]
set scratch [makeDirectory straps_scratch]

# Copy of the fixture in its own folder, edited by a map of replacements
proc fixture {name {file ""} {map {}}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory $::cases *] {
        file copy $path $folder
    }
    if {$file ne ""} {
        set path [file join $folder $file]
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set edited [string map $map $text]
        if {$edited eq $text} {
            error "fixture edit changed nothing in $file"
        }
        set channel [open $path w]
        puts -nonewline $channel $edited
        close $channel
    }
    return $folder
}

proc near {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

customMatch near {apply {{expected actual} {
    foreach want $expected got $actual {
        if {$got eq "" || ![near $got $want]} { return 0 }
    }
    return 1
}}}

# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

test mean-weighted {weights count in the mean} -match near -body {
    straps::mean {1.0 4.0} {3.0 1.0}
} -result 1.75

test effective-known {two terminals 1 and 2 mV below the point at 1 mA} -match near -body {
    straps::effective {-1e-3 -2e-3} {1.0 1.0} 0.0 1e-3
} -result 1.5

test effective-no-current {zero current fails} -body {
    straps::effective {-1e-3} {1.0} 0.0 0.0
} -returnCodes error -match glob -result "no current"

test shares-sum {shares follow the widths} -match near -body {
    straps::weighted_shares {50 50 100} 0.9e-3
} -result {0.225e-3 0.225e-3 0.45e-3}

test shares-zero-width {a zero width fails} -body {
    straps::weighted_shares {50 0} 0.9e-3
} -returnCodes error -match glob -result "*not positive"

test worst-first {worst found when it comes first} -body {
    straps::worst {a 0.8 b 0.6}
} -result {a 0.8}

test worst-second {worst found when it comes second} -body {
    straps::worst {a 0.6 b 0.8}
} -result {b 0.8}

test worst-empty {worst of nothing fails} -body {
    straps::worst {}
} -returnCodes error -match glob -result "worst of no figures"

test net-of {network nodes map to their net} -body {
    list [straps::net_of VBR.t11] [straps::net_of VBR.n98] [straps::net_of VBR] [straps::net_of a_n16_125.t3]
} -result {VBR VBR VBR a_n16_125}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

test fingers-both-orders {fingers found with the source first or last} -body {
    set netlist [straps::read_subckt [file join $cases huab_core_flat.spice] huab_core_flat]
    straps::fingers [dict get $netlist devices] GA VBR BRA
} -result {{VBR.t1 BRA.t1 50} {VBR.t2 BRA.t2 50}}

test plates-found {MIM bottom plates of the gate's own capacitors} -body {
    set netlist [straps::read_subckt [file join $cases huab_core_flat.spice] huab_core_flat]
    straps::plates [dict get $netlist devices] GB VBR
} -result {VBR.t13}

test fingers-wrong-net {a gate finger off its nets fails} -body {
    set netlist [straps::read_subckt [file join [fixture wrong_net huab_core_flat.spice {"X2 VBR.t2 GA.t2 BRA.t2" "X2 VBR.t2 GA.t2 BRB.t3"}] huab_core_flat.spice] huab_core_flat]
    straps::fingers [dict get $netlist devices] GA VBR BRA
} -returnCodes error -match glob -result "X2 has its gate on GA*"

test subckt-missing {a missing subckt fails} -body {
    straps::read_subckt [file join $cases huab_core_flat.spice] huab_core
} -returnCodes error -match glob -result "no subckt huab_core *"

test resistor-garbled {a resistor without a value fails} -body {
    straps::read_subckt [file join [fixture garbled huab_core_flat.spice {"VBR.n1 VBR.n2 0.2" "VBR.n1 VBR.n2 fifth"}] huab_core_flat.spice] huab_core_flat
} -returnCodes error -match glob -result "resistor line not understood*"

test file-missing {a missing file fails} -body {
    straps::read_subckt [file join $scratch none.spice] huab_core_flat
} -returnCodes error -match glob -result "cannot read *"

test nearest-out-of-reach {no collector node level with the port fails} -body {
    straps::nearest_node {BRA.n1 {500 150}} BRA 0 {-400 100 -390 200}
} -returnCodes error -match glob -result "no node of BRA *"

# ----------------------------------------------------------------------------
# Whole measurement on the fixture, through ngspice
# ----------------------------------------------------------------------------
# Collector 0.2 and 0.3 ohm, fingers 0.6, 1.0 and 0.8, 1.2 ohm at half the
# branch current each, so R_s is 0.2 + 0.8 / 2 and 0.3 + 1.0 / 2. The drain
# side is 0.5 + 0.25 + 2.0 / 2 to BRA and 0.4 + 0.1 + 1.0 / 2 to BRB.

test measure-known {every figure of the fixture} -match near -body {
    set figures [straps::measure [fixture known]]
    lmap name {rs_a rs_b rs_worst rd_a_port rd_b_port rd_a_collector rd_b_collector fingers_a fingers_b} {
        dict get $figures $name
    }
} -result {0.6 0.8 0.8 1.75 1.0 1.0 0.5 2 2}

test measure-open-finger {a finger off the network fails} -body {
    straps::measure [fixture open_finger huab_core_flat.spice {"R4 VBR.n2 VBR.t2 1.0" "R4 VBR.n5 VBR.n6 1.0"}]
} -returnCodes error -match glob -result "*VBR.t2*"

test measure-no-port {a missing port label fails} -body {
    straps::measure [fixture no_port huab_core_flat.ext {{port "GB" 9 40 20 50 30 m4} {}}]
} -returnCodes error -match glob -result "port GB is missing*"

test measure-no-mim {a gate without MIM fails} -body {
    straps::measure [fixture no_mim huab_core_flat.spice {"X6 GB.t3 VBR.t13" "X6 GB.t3 GB.t4"}]
} -returnCodes error -match glob -result "no MIM from GB to VBR"

test measure-no-position {a drain terminal without position fails} -body {
    straps::measure [fixture no_position huab_core_flat.res.ext {{rnode "BRB.t2" 0 1.0 10 0 0} {}}]
} -returnCodes error -match glob -result "no position for BRB.t2"

cleanupTests
