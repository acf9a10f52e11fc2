# ============================================================================
# spice_lines.test: continuation lines of a netlist
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spice_lines.tcl]

test logical_lines-1 {continuations join the line before, in order} -body {
    spice::logical_lines "X1 a b c\n+ w=2 l=1\n+ nf=4\nR1 a b 10\n+ m=1"
} -result {{X1 a b c  w=2 l=1  nf=4} {R1 a b 10  m=1}}

test logical_lines-2 {a continuation with nothing before it stays a line} -body {
    spice::logical_lines "+ w=2\nC1 a b 1f"
} -result {{+ w=2} {C1 a b 1f}}

test logical_lines-3 {text without continuations is split unchanged} -body {
    llength [spice::logical_lines "R1 a b 1\nR2 b c 2\n"]
} -result 3

cleanupTests
