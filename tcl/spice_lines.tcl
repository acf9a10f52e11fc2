# ============================================================================
# spice_lines.tcl: SPICE netlist text as logical lines
# ============================================================================

package require Tcl 8.6

namespace eval spice {
    namespace export logical_lines
}

# Lines of a netlist with each continuation (+) joined to the line before
proc spice::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}
