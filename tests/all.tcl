# ============================================================================
# all.tcl: runs the tcltest files and holds failures to the known list
# ============================================================================
# A failing test listed in known_misses.txt is printed as a miss and does
# not fail the run. Any other failure, or a file that does not report its
# totals, fails it.

set here [file dirname [file normalize [info script]]]
set scratch [file join $here .. build tests]
file mkdir $scratch

set known {}
set listing [file join $here known_misses.txt]
if {[file exists $listing]} {
    set channel [open $listing r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend known [lindex $line 0]
        }
    }
    close $channel
}

set passed 0
set failed 0
set misses {}
set unexpected {}
foreach file [lsort [glob -directory $here *.test]] {
    catch {exec tclsh $file -tmpdir $scratch 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend unexpected "[file tail $file] (no totals)"
        incr failed
        continue
    }
    if {$skip > 0} {
        lappend unexpected "[file tail $file] ($skip skipped)"
    }
    incr passed $pass
    foreach {-> name} [regexp -all -inline {==== (\S+) FAILED} $output] {
        incr failed
        if {$name in $known} {
            lappend misses $name
        } else {
            lappend unexpected $name
        }
    }
}

foreach name $misses {
    puts "listed miss: $name"
}
foreach name $unexpected {
    puts "unexpected failure: $name"
}
puts "tcltest: $passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]
