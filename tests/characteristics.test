# ============================================================================
# characteristics.test: known-answer tests of the datasheet table
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl characteristics.tcl]
set scratch [makeDirectory characteristics_scratch]

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test summary-1 {least, tt mean and greatest} -body {
    characteristics::summary {
        {{tt imbalance=-0.01} 46.0 dB} {{tt imbalance=0.01} 46.2 dB}
        {slow_cold 45.4 dB} {fast_hot 46.7 dB}
    }
} -result {45.4 46.1 46.7}

test summary-2 {the same values in the other order} -body {
    characteristics::summary {
        {fast_hot 46.7 dB} {slow_cold 45.4 dB}
        {{tt imbalance=0.01} 46.2 dB} {{tt imbalance=-0.01} 46.0 dB}
    }
} -result {45.4 46.1 46.7}

test summary-3 {samples and crossings are not typical} -body {
    characteristics::summary {
        {{tt imbalance=0.01 sample 1} -70 dB} {{tt temp=-20 vdd=1.62} -90 dB} {{slow_cold sample 2} -65 dB}
    }
} -result {-90 {} -65}

test read_values-1 {rows in file order} -body {
    set path [write_file values.csv "row,where,value,unit,netlist\ngain,tt,46.1,dB,schematic\ngain,fast_hot,46.7,dB,schematic\n"]
    dict get [characteristics::read_values $path] gain
} -result {{tt 46.1 dB} {fast_hot 46.7 dB}}

test read_values-4 {a quoted where with a comma is one field} -body {
    set path [write_file quoted.csv "row,where,value,unit,netlist\nsigma,\"tt imbalance=0.01, sigma of 30 samples\",131.5,uV,schematic\n"]
    dict get [characteristics::read_values $path] sigma
} -result {{{tt imbalance=0.01, sigma of 30 samples} 131.5 uV}}

test read_values-5 {a line with a field too many fails} -body {
    set path [write_file extra.csv "row,where,value,unit,netlist\ngain,tt,46.1,dB,schematic,x\n"]
    characteristics::read_values $path
} -returnCodes error -match glob -result {*has 6 fields, not 5}

test read_values-2 {a garbled value fails} -body {
    set path [write_file garbled.csv "row,where,value,unit,netlist\ngain,tt,4x6,dB,schematic\n"]
    characteristics::read_values $path
} -returnCodes error -match glob -result {*'4x6' is not a number}

test read_values-3 {a missing file fails} -body {
    characteristics::read_values [file join $::scratch none.csv]
} -returnCodes error -match glob -result {no values file *}

test write-1 {a row missing from the run fails} -body {
    characteristics::write [dict create gain {{tt 46.1 dB}}] [file join $::scratch out.rst]
} -returnCodes error -match glob -result {the run has no values for row *}

cleanupTests
