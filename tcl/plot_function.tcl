# ============================================================================
# plot_function.tcl: VOUT and gate voltages from the function bench
# ============================================================================
# Usage: tclsh tcl/plot_function.tcl RUNS_FOLDER OUTPUT.png
# Plots the first function.out found under RUNS_FOLDER with gnuplot.

lassign $argv folder output
set found [lsort [glob -nocomplain -directory $folder -- */function.out]]
if {[llength $found] == 0} {
    puts stderr "plot_function.tcl: no function.out under $folder"
    exit 1
}
set data [lindex $found 0]
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plot_function.tcl: gnuplot is not installed"
    exit 1
}

set script [string map [list @DATA@ $data @OUTPUT@ $output] {
set terminal pngcairo size 800,560 font "sans,10"
set output "@OUTPUT@"
set multiplot layout 2,1
set grid
set xlabel "time (ms)"
set ylabel "VOUT (V)"
set title "make sim: function bench, tt, imbalance -1%, extracted core"
plot "@DATA@" using ($1*1e3):2 every ::1 with lines lw 1 title "VOUT", \
     "@DATA@" using ($1*1e3):4 every ::1 with lines lw 2 title "VCM"
set title ""
set ylabel "gate (V)"
plot "@DATA@" using ($1*1e3):5 every ::1 with lines lw 2 title "GA", \
     "@DATA@" using ($1*1e3):6 every ::1 with lines lw 2 title "GB"
unset multiplot
}]
set channel [open |[list gnuplot 2>@1] w]
puts $channel $script
if {[catch {close $channel} message]} {
    puts stderr "plot_function.tcl: gnuplot failed: $message"
    exit 1
}
puts "wrote $output from $data"
