# ============================================================================
# plot_curves.tcl: datasheet curves from the plot benches
# ============================================================================
# Usage: tclsh tcl/plot_curves.tcl RUNS_FOLDER DOC_FOLDER
# RUNS_FOLDER is the spec folder that `signoff sim sweeps/plots.toml` leaves.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set carrier   22e3
set noise_max 20.0

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# The one run folder of a bench and its data. Several runs of one bench
# (another corner or an --at list) would leave the curve ambiguous.
proc bench_run {folder bench names} {
    set found [glob -nocomplain -directory [file join $folder $bench] -- */$bench.out]
    if {[llength $found] == 0} {
        error "no $bench.out under [file join $folder $bench]"
    }
    if {[llength $found] > 1} {
        error "[llength $found] runs of $bench under $folder, expected one"
    }
    set path [lindex $found 0]
    return [dict create run [file dirname $path] data [measure::read_data $path $names]]
}

# A SPICE number with its scale suffix, such as 10u.
proc spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$} $text -> mantissa suffix]} {
        error "'$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# Corner, core and parameters of a run, read from the deck that signoff
# wrote. Parameters given with --at follow the deck's own, so the last
# assignment counts.
proc describe_run {run} {
    set deck [file join $run run.sp]
    if {![file exists $deck]} {
        error "no run.sp in $run"
    }
    set channel [open $deck r]
    set lines [split [read $channel] \n]
    close $channel
    if {![regexp {^\* run at ([^,]+),} [lindex $lines 0] -> corner]} {
        error "$deck starts with '[lindex $lines 0]', not the run header"
    }
    set parameters [dict create]
    foreach line $lines {
        if {[string match -nocase {.param *} $line]} {
            foreach {-> name value} [regexp -all -inline {(\w+)=(\S+)} $line] {
                dict set parameters [string tolower $name] $value
            }
        }
    }
    if {![dict exists $parameters imbalance]} {
        error "$deck sets no imbalance"
    }
    set description [dict create corner $corner \
        imbalance [spice_number [dict get $parameters imbalance]]]
    if {[dict exists $parameters ramp]} {
        dict set description ramp [spice_number [dict get $parameters ramp]]
    }
    set core "no channel"
    set cells [file join $run cells.spice]
    if {[file exists $cells]} {
        set channel [open $cells r]
        set text [read $channel]
        close $channel
        if {[regexp -line {^\* huab_core, extracted} $text]} {
            set core "extracted core"
        } elseif {[regexp -line {^\.subckt huab_core } $text]} {
            set core "schematic core"
        }
    }
    dict set description core $core
    return $description
}

proc title {description} {
    return [format "make plots: %s, imbalance %+g%%, %s" [dict get $description corner] \
        [expr {100.0 * [dict get $description imbalance]}] [dict get $description core]]
}

# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

# Value at frequency f, interpolated on log frequency.
proc value_at {frequencies values f} {
    set previous {}
    foreach frequency $frequencies value $values {
        if {$previous ne {}} {
            lassign $previous f0 v0
            if {$f >= $f0 && $f <= $frequency} {
                set share [expr {log($f / $f0) / log($frequency / $f0)}]
                return [expr {$v0 + $share * ($value - $v0)}]
            }
        }
        set previous [list $frequency $value]
    }
    error "$f Hz lies outside the swept range"
}

# First frequency, going up or down from f, at which the curve falls
# through level, interpolated on log frequency.
proc falls_through {frequencies values level f direction} {
    if {$direction eq "down"} {
        set frequencies [lreverse $frequencies]
        set values [lreverse $values]
    }
    set previous {}
    foreach frequency $frequencies value $values {
        set beyond [expr {$direction eq "up" ? $frequency >= $f : $frequency <= $f}]
        if {$beyond && $previous ne {}} {
            lassign $previous f0 v0
            if {$v0 > $level && $value <= $level} {
                set share [expr {($v0 - $level) / ($v0 - $value)}]
                return [expr {exp(log($f0) + $share * (log($frequency) - log($f0)))}]
            }
        }
        if {$beyond} {
            set previous [list $frequency $value]
        }
    }
    error "the curve never falls through [format %.2f $level] going $direction from $f Hz"
}

# Magnitude in dB and unwrapped phase in degrees of a complex list.
proc bode {loop} {
    set magnitudes {}
    foreach value $loop {
        lassign $value re im
        lappend magnitudes [expr {20.0 * log10(max(hypot($re, $im), 1e-300))}]
    }
    return [list $magnitudes [measure::unwrapped_phases $loop]]
}

# ----------------------------------------------------------------------------
# gnuplot
# ----------------------------------------------------------------------------

# A gnuplot data block of equal-length columns.
proc data_block {name args} {
    set text "\$$name << EOD\n"
    set count [llength [lindex $args 0]]
    for {set index 0} {$index < $count} {incr index} {
        set fields {}
        foreach column $args {
            lappend fields [format %.6e [lindex $column $index]]
        }
        append text [join $fields " "] \n
    }
    append text "EOD\n"
    return $text
}

# Runs gnuplot on the script. Anything it writes on stderr, a warning
# included, fails the plot, because it usually means a curve was dropped.
# Its stdout is discarded, since a failed set output sends the PNG there.
proc run_gnuplot {script output} {
    set channel [open |[list gnuplot >/dev/null] w]
    puts $channel $script
    if {[catch {close $channel} message]} {
        error "gnuplot failed on $output: $message"
    }
    if {![file exists $output] || [file size $output] == 0} {
        error "gnuplot wrote no $output"
    }
}

proc header {output {axis log}} {
    set text [string map [list @OUTPUT@ $output] {
set terminal pngcairo size 800,500 font "sans,10"
set output "@OUTPUT@"
set grid xtics ytics mxtics
set key top right box opaque width 1
}]
    if {$axis eq "log"} {
        append text {set logscale x} \n {set format x "10^{%L}"} \n
    }
    return $text
}

# ----------------------------------------------------------------------------
# Gain against frequency
# ----------------------------------------------------------------------------

proc plot_gain {runs output} {
    set bench [bench_run $runs gain_curve {gain_db source_db}]
    set data [dict get $bench data]
    set frequencies [dict get $data scale]
    set gain [dict get $data gain_db]
    set source [dict get $data source_db]

    set carrier_db [value_at $frequencies $gain $::carrier]
    set high [falls_through $frequencies $gain [expr {$carrier_db - 3.0}] $::carrier up]
    set source_carrier_db [value_at $frequencies $source $::carrier]
    set low [falls_through $frequencies $source [expr {$source_carrier_db - 3.0}] $::carrier down]

    set script [header $output]
    append script [data_block gain $frequencies $gain $source]
    append script [format {
set title "%s"
set xlabel "frequency (Hz)"
set ylabel "gain (dB)"
set xrange [10:1e7]
set yrange [0:55]
set key bottom left
set arrow from %g, graph 0 to %g, graph 1 nohead dt 2 lc rgb "gray30"
set label "22 kHz carrier, %.2f dB" at %g, 51 offset 0.7,0
set label "-3 dB at %.3g kHz" at %g, %g point pt 7 ps 1 offset 1,0
set label "-3 dB at %.3g Hz" at %g, %g point pt 7 ps 1 offset 1,-0.7
plot $gain using 1:2 with lines lw 2 lc rgb "#0060ad" title "VOUT / Vin (bridge midpoints)", \
     $gain using 1:3 with lines lw 2 dt 2 lc rgb "#dd181f" title "VOUT / Vs (gauge signal, balance loop closed)"
} [title [describe_run [dict get $bench run]]] $::carrier $::carrier $carrier_db $::carrier \
        [expr {$high / 1e3}] $high [expr {$carrier_db - 3.0}] \
        $low $low [expr {$source_carrier_db - 3.0}]]
    run_gnuplot $script $output
    return [format "gain %.2f dB at 22 kHz, -3 dB at %.4g kHz; from the gauges %.2f dB, -3 dB at %.4g Hz" \
        $carrier_db [expr {$high / 1e3}] $source_carrier_db $low]
}

# ----------------------------------------------------------------------------
# Balance loop gain
# ----------------------------------------------------------------------------

proc plot_loop {runs output} {
    set bench [bench_run $runs loop_curve {returned injected}]
    set data [dict get $bench data]
    set frequencies [dict get $data scale]
    set loop [measure::injection_loop [dict get $data returned] [dict get $data injected]]
    set margins [measure::loop_margins $frequencies $loop]
    set crossover [dict get $margins fc]
    set margin [dict get $margins pm]
    set t0 [measure::magnitude_at $frequencies $loop 0.1]
    lassign [bode $loop] magnitudes phases

    # The rise of |T| above 10 kHz stays when GA and GB are held by large
    # capacitors, so it is the injection's error and is labelled as such.
    set script [header $output]
    append script [data_block loop $frequencies $magnitudes $phases]
    append script [format {
set multiplot layout 2,1 title "%s"
unset key
set xrange [0.01:1e6]
set arrow 1 from %g, graph 0 to %g, graph 1 nohead dt 2 lc rgb "gray30"
set format x ""
set ylabel "|T| (dB)"
set yrange [-80:60]
set ytics 20
set label 1 "crossover %.1f Hz" at %g, 30 offset 1,0
set label 2 "T0 %.1f dB at 0.1 Hz" at 0.02, -50
set label 3 "the rise above 10 kHz is the\ninjection's error, not loop gain" at 8e5, -62 right
plot $loop using 1:2 with lines lw 2 lc rgb "#0060ad" notitle
set format x "10^{%%L}"
set xlabel "frequency (Hz)"
set ylabel "phase of T (deg)"
set yrange [-300:30]
set ytics 90
unset label 2
unset label 3
set label 1 "phase margin %.1f deg" at %g, %g point pt 7 ps 1 offset 1,1
plot $loop using 1:3 with lines lw 2 lc rgb "#dd181f" notitle
unset multiplot
} [title [describe_run [dict get $bench run]]] $crossover $crossover $crossover $crossover $t0 \
        $margin $crossover [expr {$margin - 180.0}]]
    run_gnuplot $script $output
    return [format "crossover %.1f Hz, phase margin %.1f deg, T0 %.1f dB at 0.1 Hz" $crossover $margin $t0]
}

# ----------------------------------------------------------------------------
# Supply rejection against frequency
# ----------------------------------------------------------------------------

proc plot_psr {runs output} {
    set balanced [bench_run $runs psr_curve {psr_db}]
    set plain [bench_run $runs psr_bridge_curve {psr_db}]
    set description [describe_run [dict get $balanced run]]
    set plain_imbalance [dict get [describe_run [dict get $plain run]] imbalance]
    if {$plain_imbalance != [dict get $description imbalance]} {
        error "the plain bridge ran at imbalance $plain_imbalance, the channel at [dict get $description imbalance]"
    }
    set frequencies [dict get $balanced data scale]
    if {$frequencies ne [dict get $plain data scale]} {
        error "psr_curve and psr_bridge_curve were swept over different frequencies"
    }
    set channel [dict get $balanced data psr_db]
    set bridge [dict get $plain data psr_db]
    set channel_db [value_at $frequencies $channel $::carrier]
    set bridge_db [value_at $frequencies $bridge $::carrier]

    set script [header $output]
    append script [data_block psr $frequencies $channel $bridge]
    append script [format {
set title "%s"
set xlabel "frequency (Hz)"
set ylabel "supply rejection, input-referred (dB)"
set xrange [10:1e7]
set yrange [-100:0]
set key bottom left
set arrow from %g, graph 0 to %g, graph 1 nohead dt 2 lc rgb "gray30"
set label "22 kHz carrier" at %g, -5 offset 0.7,0
set label "%.1f dB" at %g, %g point pt 7 ps 1 offset 1,-0.9
set label "%.1f dB" at %g, %g point pt 7 ps 1 offset 1,0.9
plot $psr using 1:2 with lines lw 2 lc rgb "#0060ad" title "balanced channel, VDD and VBR rippled together", \
     $psr using 1:3 with lines lw 2 dt 2 lc rgb "#dd181f" title "plain bridge, Vin / VBR"
} [title $description] $::carrier $::carrier $::carrier \
        $channel_db $::carrier $channel_db $bridge_db $::carrier $bridge_db]
    run_gnuplot $script $output
    return [format "%.1f dB balanced, %.1f dB plain bridge at 22 kHz" $channel_db $bridge_db]
}

# ----------------------------------------------------------------------------
# Input-referred noise
# ----------------------------------------------------------------------------

proc plot_noise {runs output} {
    set bench [bench_run $runs noise_curve {density_nv}]
    set data [dict get $bench data]
    set frequencies [dict get $data scale]
    set density [dict get $data density_nv]
    set carrier_nv [value_at $frequencies $density $::carrier]

    set script [header $output]
    append script [data_block noise $frequencies $density]
    append script [format {
set title "%s"
set xlabel "frequency (Hz)"
set ylabel "input-referred noise (nV/rtHz)"
set logscale y
set xrange [100:1e6]
set yrange [5:300]
set ytics (5, 10, 20, 50, 100, 200)
set arrow from %g, graph 0 to %g, graph 1 nohead dt 2 lc rgb "gray30"
set label "22 kHz carrier" at %g, 6 offset 0.7,0
set label "%.1f nV/rtHz" at %g, %g point pt 7 ps 1 offset 1,-0.9
plot $noise using 1:2 with lines lw 2 lc rgb "#0060ad" title "input-referred density", \
     %g with lines lw 2 dt 2 lc rgb "#dd181f" title "limit, %g nV/rtHz"
} [title [describe_run [dict get $bench run]]] $::carrier $::carrier $::carrier \
        $carrier_nv $::carrier $carrier_nv $::noise_max $::noise_max]
    run_gnuplot $script $output
    return [format "%.2f nV/rtHz at 22 kHz" $carrier_nv]
}

# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

# The settling time is the startup bench's: VOUT within 5 mV of its 25 to
# 30 ms mean.
proc plot_startup {runs output} {
    set bench [bench_run $runs startup_curve {vout vcm gate_a gate_b}]
    set description [describe_run [dict get $bench run]]
    if {![dict exists $description ramp]} {
        error "the startup_curve deck sets no ramp"
    }
    set data [dict get $bench data]
    set times [dict get $data scale]
    set settle [measure::settle_time $times [dict get $data vout] 5e-3 25e-3 30e-3]
    set span [expr {$settle < 10e-3 ? 12 : 30}]
    set milliseconds {}
    foreach time $times {
        lappend milliseconds [expr {1e3 * $time}]
    }

    set script [header $output linear]
    append script [data_block startup $milliseconds [dict get $data vout] [dict get $data vcm] \
        [dict get $data gate_a] [dict get $data gate_b]]
    append script [format {
set multiplot layout 2,1 title "%s, %g us supply ramp"
set xrange [0:%d]
set arrow 1 from %g, graph 0 to %g, graph 1 nohead dt 2 lc rgb "gray30"
set format x ""
set ylabel "VOUT, VCM (V)"
set yrange [0:1.8]
set key top right
set label 1 "VOUT settled to 5 mV at %.2f ms" at %g, 1.55 offset 1,0
plot $startup using 1:2 with lines lw 2 lc rgb "#0060ad" title "VOUT", \
     $startup using 1:3 with lines lw 2 dt 2 lc rgb "#dd181f" title "VCM"
unset label 1
set format x "%%g"
set xlabel "time (ms)"
set ylabel "gates (V)"
plot $startup using 1:4 with lines lw 2 lc rgb "#0060ad" title "GA", \
     $startup using 1:5 with lines lw 2 lc rgb "#009e73" title "GB"
unset multiplot
} [title $description] [expr {1e6 * [dict get $description ramp]}] $span \
        [expr {1e3 * $settle}] [expr {1e3 * $settle}] [expr {1e3 * $settle}] [expr {1e3 * $settle}]]
    run_gnuplot $script $output
    return [format "settled at %.2f ms" [expr {1e3 * $settle}]]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

lassign $argv runs doc
if {$runs eq "" || $doc eq "" || [llength $argv] != 2} {
    puts stderr "usage: tclsh tcl/plot_curves.tcl RUNS_FOLDER DOC_FOLDER"
    exit 2
}
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plot_curves.tcl: gnuplot is not installed"
    exit 1
}
if {![file isdirectory $doc]} {
    puts stderr "plot_curves.tcl: no folder $doc"
    exit 1
}

set plots {
    plot_gain    gain_frequency.png
    plot_loop    loop_gain.png
    plot_psr     psr_frequency.png
    plot_noise   noise_spectrum.png
    plot_startup startup.png
}
# A plot that fails leaves no file, so that no stale curve is kept.
foreach {command file} $plots {
    set output [file join $doc $file]
    file delete $output
    if {[catch {$command $runs $output} result]} {
        puts stderr "plot_curves.tcl: $file: $result"
        exit 1
    }
    puts "wrote $output: $result"
}
