# ============================================================================
# noise_budget.tcl: input-referred noise of the channel by block
# ============================================================================

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] spice_lines.tcl]

namespace eval noise_budget {
    namespace export read_figures read_log_figures read_subckt classify_core \
        device_totals block_of thermal_density power_sum supply_term largest \
        check_total check_noisy check_conditions psr_samples worst_run worst_psr budget \
        write_table main
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable boltzmann     1.380649e-23
    variable supply_noise  10e-6
    variable tolerance     0.01
    variable gauge_ohms    1000.0
    variable gauge_kelvin  300.0

    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}

    # Table order and labels
    variable labels {
        bridge     "Bridge gauges"
        balancing  "Balancing pair"
        pair       "Preamplifier pair"
        loads      "Preamplifier loads"
        tail       "Preamplifier tail"
        gain       "Gain stage (gainamp, gainreplica, gainfb)"
        loop       "Balance loop (loopgm, gatecm)"
        bias       "Bias"
        dummies    "Core dummy devices"
        other      "Other core devices"
        supply     "Supply"
    }

    # Blocks outside the core, by ngspice's name of the noise source. The
    # bench's 10 Mohm at IBIAS stands for the reference's output resistance,
    # so it is counted with the bias.
    variable instances {
        ?.xbridge.*     bridge
        ?.xdut.xgain.*  gain
        ?.xdut.xloop.*  loop
        ?.xdut.xcm.*    loop
        ?.xdut.xbias.*  bias
        rbias           bias
    }

    # Core classes that must make noise
    variable noisy {pair tail loads balancing}
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc noise_budget::read_text {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc noise_budget::check_number {path row name value} {
    variable number
    if {[regexp -nocase {^[-+]?(nan|inf)} $value]} {
        error "$path line $row: $name is $value"
    }
    if {![regexp $number $value]} {
        error "$path line $row: $name holds '$value', which is not a number"
    }
}

# Every line of a file written by ngspice's print must read "name = number".
proc noise_budget::read_figures {path} {
    set figures [dict create]
    set row 0
    foreach line [split [read_text $path] \n] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            error "$path line $row is garbled: '$line'"
        }
        check_number $path $row $name $value
        if {[dict exists $figures $name]} {
            error "$path line $row repeats $name"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "$path holds no figures"
    }
    return $figures
}

# The figures that a deck printed among the rest of its log.
proc noise_budget::read_log_figures {path} {
    set figures [dict create]
    set row 0
    foreach line [split [read_text $path] \n] {
        incr row
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value]} {
            check_number $path $row $name $value
            dict set figures $name $value
        }
    }
    return $figures
}

proc noise_budget::figure {figures name path} {
    if {![dict exists $figures $name]} {
        error "$path has no $name"
    }
    return [dict get $figures $name]
}

# ----------------------------------------------------------------------------
# Run conditions
# ----------------------------------------------------------------------------
# The title line that signoff writes, and the last value given to each
# .param name.
proc noise_budget::run_conditions {path} {
    set lines [split [read_text $path] \n]
    if {![regexp {^\*\s*run at (\S+), (\S+) V, (\S+) C\s*$} [lindex $lines 0] -> corner vdd temp]} {
        error "$path does not begin with signoff's title line (run at CORNER, VDD V, TEMP C)"
    }
    set conditions [dict create corner $corner vdd $vdd temp $temp]
    foreach line $lines {
        if {[regexp -nocase {^\.param\s+(.*)$} $line -> assignments]} {
            foreach {-> name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $assignments] {
                dict set conditions param [string tolower $name] $value
            }
        }
        if {[regexp -nocase {^\.option\s+.*\mseed\s*=\s*(\S+)} $line -> seed]} {
            dict set conditions seed $seed
        }
    }
    foreach name {imbalance mc_mm_switch} {
        if {![dict exists $conditions param $name]} {
            error "$path sets no parameter $name"
        }
    }
    return $conditions
}

# The command that made a run folder (OUT/spec/BENCH/RUN), which may be a
# sample folder. A bench with mismatch rows leaves sample folders beside the
# nominal one unless it ran with --samples 0.
proc noise_budget::run_command {folder bench corner {mismatch_rows 0}} {
    variable root
    set folder [file normalize $folder]
    set bench_folder [file dirname $folder]
    set spec_folder [file dirname $bench_folder]
    if {[file tail $bench_folder] ne $bench || [file tail $spec_folder] ne "spec"} {
        error "$folder is not a run folder of bench $bench (OUT/spec/$bench/RUN)"
    }
    set out [file dirname $spec_folder]
    if {[string first $root/ $out] == 0} {
        set out [string range $out [string length $root/] end]
    }
    set command "signoff sim signoff/huab.toml $bench --corner $corner"
    set samples [glob -nocomplain -directory $bench_folder [file tail $folder]_sample_*]
    if {[regexp {_sample_\d+$} [file tail $folder]]} {
        lappend samples $folder
    }
    if {$mismatch_rows && [llength $samples] == 0} {
        append command " --samples 0"
    }
    return "$command --out $out"
}

# ----------------------------------------------------------------------------
# Extracted core
# ----------------------------------------------------------------------------
# Devices of one subckt as a dict from the upper-case instance name to
# {model MODEL nodes NODES}. Continuation lines are joined first.
proc noise_budget::read_subckt {path name} {
    set lines [spice::logical_lines [read_text $path]]
    set inside 0
    set found 0
    set devices [dict create]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {!$inside} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $fields 1] $name]} {
                set inside 1
                set found 1
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            break
        }
        if {[llength $fields] == 0 || [string index $keyword 0] eq "*"} {
            continue
        }
        set instance [string toupper [lindex $fields 0]]
        switch -- [string index $instance 0] {
            C {
                set model capacitor
                set nodes [lrange $fields 1 2]
            }
            X {
                set positional {}
                foreach field [lrange $fields 1 end] {
                    if {[string first = $field] >= 0} {
                        break
                    }
                    lappend positional $field
                }
                if {[llength $positional] < 2} {
                    error "$path: device line '$line' in $name is garbled"
                }
                set model [string tolower [lindex $positional end]]
                set nodes [lrange $positional 0 end-1]
            }
            default {
                error "$path: device line '$line' in $name is not an extracted device"
            }
        }
        dict set devices $instance [dict create model $model nodes $nodes]
    }
    if {!$found} {
        error "$path has no subckt $name"
    }
    if {$inside} {
        error "$path: subckt $name has no .ends"
    }
    return $devices
}

# The extracted core holds only numbered kit devices. A schematic core
# holds the preamp and balpair instances instead.
proc noise_budget::check_extracted {devices path} {
    dict for {instance device} $devices {
        set model [dict get $device model]
        if {$model eq "capacitor"} {
            continue
        }
        if {![regexp {^X\d+$} $instance] || ![string match sky130_* $model]} {
            error "huab_core in $path is not the extracted layout ($instance is a $model)"
        }
    }
}

proc noise_budget::classify_core {nodes model} {
    if {$model eq "capacitor" || [string match sky130_fd_pr__cap_* $model]} {
        return capacitor
    }
    if {[llength [lsort -unique [string toupper $nodes]]] == 1} {
        return dummies
    }
    set gate [string toupper [lindex $nodes 1]]
    switch -- $model {
        sky130_fd_pr__res_high_po_2p85 {
            return loads
        }
        sky130_fd_pr__pfet_01v8_lvt {
            if {$gate in {INP INN}} {
                return pair
            }
            if {$gate eq "IBN"} {
                return tail
            }
        }
        sky130_fd_pr__pfet_01v8 {
            if {$gate in {GA GB}} {
                return balancing
            }
        }
    }
    return other
}

# ----------------------------------------------------------------------------
# Noise sources
# ----------------------------------------------------------------------------
# Splits ngspice's onoise_total vectors into its own total and each noise
# source's band total. A vector whose name is another's plus a last
# ".word" or "_word" (id, 1overf, thermal) is a component of that source.
proc noise_budget::device_totals {figures path} {
    set total [figure $figures onoise_total $path]
    set names [dict create]
    dict for {name value} $figures {
        if {$name eq "onoise_total" || [string match inoise_* $name]} {
            continue
        }
        if {[regexp {^onoise_total[._](.+)$} $name -> source]} {
            dict set names $source $value
        } elseif {$name ni {gain band_low_hz band_high_hz}} {
            error "$path holds an unexpected entry $name"
        }
    }
    if {[dict size $names] == 0} {
        error "$path has no per-device noise (onoise_total_*), so the noise run had no summary points"
    }
    set sources [dict create]
    dict for {name value} $names {
        if {[regexp {^(.+)[._][^._]+$} $name -> parent] && [dict exists $names $parent]} {
            continue
        }
        if {$value < 0} {
            error "$path: $name has negative noise ($value)"
        }
        dict set sources $name $value
    }
    return [list $total $sources]
}

proc noise_budget::block_of {name core} {
    variable instances
    if {[regexp {^[a-z]\.xdut\.xcore\.(x\d+)\.} $name -> instance]} {
        set instance [string toupper $instance]
        if {![dict exists $core $instance]} {
            error "noise source $name: $instance is not a device of the extracted huab_core"
        }
        set class [dict get $core $instance class]
        if {$class eq "capacitor"} {
            error "noise source $name: capacitor $instance maps to no block"
        }
        return $class
    }
    foreach {pattern block} $instances {
        if {[string match $pattern $name]} {
            return $block
        }
    }
    error "noise source $name maps to no block"
}

# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------
# Densities in V/rtHz

proc noise_budget::thermal_density {ohms kelvin} {
    variable boltzmann
    return [expr {sqrt(4.0 * $boltzmann * $kelvin * $ohms)}]
}

proc noise_budget::power_sum {densities} {
    set power 0.0
    foreach density $densities {
        set power [expr {$power + $density * $density}]
    }
    return [expr {sqrt($power)}]
}

proc noise_budget::supply_term {density psr_db} {
    return [expr {$density * pow(10.0, $psr_db / 20.0)}]
}

proc noise_budget::largest {values} {
    set best ""
    dict for {name value} $values {
        if {$best eq "" || $value > [dict get $values $best]} {
            set best $name
        }
    }
    if {$best eq ""} {
        error "no contributions to compare"
    }
    return $best
}

proc noise_budget::add_power {name key power} {
    upvar 1 $name powers
    if {[dict exists $powers $key]} {
        set power [expr {[dict get $powers $key] + $power}]
    }
    dict set powers $key $power
}

proc noise_budget::check_total {sources total} {
    variable tolerance
    set sum [power_sum [dict values $sources]]
    if {$total <= 0 || abs($sum / $total - 1.0) > $tolerance} {
        error [format "the device contributions add to %.6g V, ngspice's total is %.6g V (more than %g%% apart)" \
            $sum $total [expr {100 * $tolerance}]]
    }
    return $sum
}

# Every pair, tail, load and balancing device must make noise. A poly
# resistor that makes none points at a model without noise.
proc noise_budget::check_noisy {core powers path} {
    variable noisy
    dict for {instance device} $core {
        if {[dict get $device class] ni $noisy} {
            continue
        }
        if {![dict exists $powers $instance] || [dict get $powers $instance] <= 0} {
            error "core device $instance ([dict get $device model], [dict get $device class]) makes no noise in $path"
        }
    }
}

# The supply term is only valid from psr runs at the noise run's corner,
# supply and temperature, and at its imbalance or the opposite sign. A psr
# run is either the nominal one or a mismatch sample, while the noise run
# must be without mismatch.
proc noise_budget::check_conditions {noise psr} {
    foreach key {corner vdd temp} {
        if {[dict get $psr $key] ne [dict get $noise $key]} {
            error "the psr run is at $key [dict get $psr $key], the noise run at [dict get $noise $key]"
        }
    }
    if {abs([dict get $psr param imbalance]) != abs([dict get $noise param imbalance])} {
        error "the psr run is at imbalance [dict get $psr param imbalance], the noise run at [dict get $noise param imbalance]"
    }
    if {[dict get $noise param mc_mm_switch] != 0} {
        error "the noise run is a mismatch sample"
    }
    if {[dict get $psr param mc_mm_switch] ni {0 1}} {
        error "the psr run has mc_mm_switch [dict get $psr param mc_mm_switch], neither nominal nor a mismatch sample"
    }
}

# ----------------------------------------------------------------------------
# Supply rejection samples
# ----------------------------------------------------------------------------
# Sample folders of one corner in a psr bench folder (OUT/spec/psr), as a
# dict from folder to {imbalance IMBALANCE sample N}. Both imbalance signs
# must hold the same samples, numbered from 1 without a gap.
proc noise_budget::psr_samples {bench_folder corner} {
    if {![file isdirectory $bench_folder]} {
        error "no psr bench folder $bench_folder"
    }
    set samples [dict create]
    set numbers [dict create]
    foreach folder [lsort [glob -nocomplain -directory $bench_folder -types d ${corner}_imbalance_*_sample_*]] {
        if {![regexp {_imbalance_([-+]?[0-9.eE+-]+)_sample_(\d+)$} [file tail $folder] -> imbalance sample]} {
            error "$folder is not a sample folder of corner $corner"
        }
        dict set samples $folder [dict create imbalance $imbalance sample $sample]
        dict lappend numbers $imbalance $sample
    }
    if {[dict size $samples] == 0} {
        error "$bench_folder has no mismatch samples at $corner, so the psr bench ran with --samples 0"
    }
    set signs [lsort -real [dict keys $numbers]]
    if {[llength $signs] != 2 || [lindex $signs 0] >= 0 || [lindex $signs 1] != -[lindex $signs 0]} {
        error "$bench_folder holds samples at imbalance [join $signs {, }], not at one imbalance of each sign"
    }

    # Samples 1 to N at both signs
    set expected {}
    foreach imbalance $signs {
        set list [lsort -integer [dict get $numbers $imbalance]]
        set count [llength $list]
        set whole {}
        for {set index 1} {$index <= $count} {incr index} {
            lappend whole $index
        }
        if {$list ne $whole} {
            error "$bench_folder: the samples at imbalance $imbalance are [join $list {, }], not 1 to $count"
        }
        if {$expected ne "" && $list ne $expected} {
            error "$bench_folder holds [llength $expected] samples at imbalance [lindex $signs 0] and $count at $imbalance"
        }
        set expected $list
    }
    return $samples
}

# The run with the largest value, that is the least rejection
proc noise_budget::worst_run {values} {
    if {[dict size $values] == 0} {
        error "no psr runs to compare"
    }
    set worst ""
    dict for {run value} $values {
        if {$worst eq "" || $value > [dict get $values $worst]} {
            set worst $run
        }
    }
    return $worst
}

# Every sample's psr_db, after its run conditions are checked. A sample
# must have mismatch on and the seed of its own number, which is the draw
# that sign-off makes without --seed.
proc noise_budget::worst_psr {bench_folder noise_conditions} {
    set samples [psr_samples $bench_folder [dict get $noise_conditions corner]]
    set values [dict create]
    dict for {folder sample} $samples {
        set log [file join $folder run.log]
        set conditions [run_conditions [file join $folder run.sp]]
        check_conditions $noise_conditions $conditions
        if {[dict get $conditions param mc_mm_switch] != 1} {
            error "$folder is not a mismatch sample (mc_mm_switch [dict get $conditions param mc_mm_switch])"
        }
        if {![dict exists $conditions seed] || [dict get $conditions seed] ne [dict get $sample sample]} {
            error "$folder is not sign-off's draw of sample [dict get $sample sample] (seed [expr {[dict exists $conditions seed] ? [dict get $conditions seed] : {none}}])"
        }
        if {[dict get $conditions param imbalance] != [dict get $sample imbalance]} {
            error "$folder runs at imbalance [dict get $conditions param imbalance]"
        }
        dict set values $folder [figure [read_log_figures $log] psr_db $log]
    }
    set worst [worst_run $values]
    set count [llength [lsort -unique [lmap {folder sample} $samples {dict get $sample sample}]]]
    return [dict create folder $worst psr_db [dict get $values $worst] \
        imbalance [dict get $samples $worst imbalance] sample [dict get $samples $worst sample] count $count]
}

# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------

proc noise_budget::budget {noise_folder psr_folder} {
    variable labels
    variable tolerance
    variable supply_noise
    variable gauge_ohms
    variable gauge_kelvin

    # Noise run
    set noise_file [file join $noise_folder noise_budget.out]
    set figures [read_figures $noise_file]
    set gain [figure $figures gain $noise_file]
    set band [expr {[figure $figures band_high_hz $noise_file] - [figure $figures band_low_hz $noise_file]}]
    if {$gain <= 0 || $band <= 0} {
        error "$noise_file gives gain $gain and a band of $band Hz"
    }
    lassign [device_totals $figures $noise_file] total sources
    set log [file join $noise_folder run.log]
    set printed [read_log_figures $log]
    set vn_nv [figure $printed vn_nv $log]
    set gain_db [figure $printed gain_db $log]
    if {abs(20.0 * log10($gain) - $gain_db) > 1e-3} {
        error "$noise_file gives gain $gain, but $log printed gain_db = $gain_db"
    }
    set noise_conditions [run_conditions [file join $noise_folder run.sp]]

    # Core devices
    set cells [file join $noise_folder cells.spice]
    set core [read_subckt $cells huab_core]
    check_extracted $core $cells
    dict for {instance device} $core {
        dict set core $instance class [classify_core [dict get $device nodes] [dict get $device model]]
    }

    # Input-referred power by block and by core device
    set scale [expr {1.0 / (sqrt($band) * $gain)}]
    set powers [dict create]
    set core_powers [dict create]
    dict for {name value} $sources {
        set block [block_of $name $core]
        set power [expr {($value * $scale) ** 2}]
        add_power powers $block $power
        if {[regexp {^[a-z]\.xdut\.xcore\.(x\d+)\.} $name -> instance]} {
            add_power core_powers [string toupper $instance] $power
        }
    }
    check_noisy $core $core_powers $noise_file

    # Totals against ngspice's own and the bench's figure
    set channel [expr {[check_total $sources $total] * $scale}]
    if {abs(1e9 * $channel / $vn_nv - 1.0) > $tolerance} {
        error [format "the blocks add to %.4f nV/rtHz, but $log printed vn_nv = %s" [expr {1e9 * $channel}] $vn_nv]
    }

    # Gauges against their own thermal noise
    set imbalance [dict get $noise_conditions param imbalance]
    set upper [expr {$gauge_ohms * (1.0 + $imbalance)}]
    set source [expr {$upper * $gauge_ohms / ($upper + $gauge_ohms) + $gauge_ohms / 2.0}]
    set gauges [thermal_density $source $gauge_kelvin]
    if {![dict exists $powers bridge]} {
        error "$noise_file has no bridge gauges"
    }
    set bridge [expr {sqrt([dict get $powers bridge])}]
    if {abs($bridge / $gauges - 1.0) > $tolerance} {
        error [format "the bridge gives %.4f nV/rtHz against %.4f nV/rtHz for its gauges at %g K" \
            [expr {1e9 * $bridge}] [expr {1e9 * $gauges}] $gauge_kelvin]
    }

    # Worst supply rejection sample
    set worst [worst_psr $psr_folder $noise_conditions]
    set psr_db [dict get $worst psr_db]
    dict set powers supply [expr {[supply_term $supply_noise $psr_db] ** 2}]

    # Rows in table order
    set rows {}
    set densities [dict create]
    set grand 0.0
    foreach {block label} $labels {
        if {![dict exists $powers $block]} {
            if {$block in {dummies other}} {
                continue
            }
            set power 0.0
        } else {
            set power [dict get $powers $block]
        }
        lappend rows [list $block $label $power]
        dict set densities $block [expr {sqrt($power)}]
        set grand [expr {$grand + $power}]
    }
    set unclassified {}
    set dummies 0
    dict for {instance device} $core {
        switch -- [dict get $device class] {
            other {
                lappend unclassified "$instance ([dict get $device model], nets [dict get $device nodes])"
            }
            dummies {
                incr dummies
            }
        }
    }

    return [dict create rows $rows total [expr {sqrt($grand)}] channel $channel vn_nv $vn_nv \
        largest [largest $densities] gain $gain gain_db $gain_db band $band \
        band_low [figure $figures band_low_hz $noise_file] band_high [figure $figures band_high_hz $noise_file] \
        psr_db $psr_db psr_imbalance [dict get $worst imbalance] psr_sample [dict get $worst sample] \
        psr_samples [dict get $worst count] supply_noise $supply_noise gauges $gauges \
        corner [dict get $noise_conditions corner] vdd [dict get $noise_conditions vdd] \
        temp [dict get $noise_conditions temp] imbalance $imbalance \
        dummies $dummies unclassified $unclassified \
        noise_command [run_command $noise_folder noise [dict get $noise_conditions corner]] \
        psr_command [run_command [dict get $worst folder] psr [dict get $noise_conditions corner] 1]]
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

# Words of a paragraph on lines of at most 72 characters
proc noise_budget::wrap {paragraph} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $paragraph] {
        if {$line ne "" && [string length "$line $word"] > 72} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc noise_budget::nv {volts} {
    return [format %.2f [expr {1e9 * $volts}]]
}

proc noise_budget::write_table {path budget} {
    variable tolerance
    variable gauge_ohms
    variable gauge_kelvin
    set total [dict get $budget total]
    set grand [expr {$total * $total}]
    set label_of [dict create]
    set share_of [dict create]
    foreach row [dict get $budget rows] {
        lassign $row block label power
        dict set label_of $block $label
        dict set share_of $block [expr {100.0 * $power / $grand}]
    }
    set largest [dict get $budget largest]
    set imbalance [format %+g%% [expr {100.0 * [dict get $budget imbalance]}]]
    set supply [format "%g uV/rtHz" [expr {1e6 * [dict get $budget supply_noise]}]]
    set psr [format %.2f [dict get $budget psr_db]]
    set magnitude [expr {100.0 * abs([dict get $budget imbalance])}]
    set worst_imbalance [format %+g%% [expr {100.0 * [dict get $budget psr_imbalance]}]]
    set samples [dict get $budget psr_samples]
    set band [format "%g to %g kHz" [expr {[dict get $budget band_low] / 1e3}] [expr {[dict get $budget band_high] / 1e3}]]
    set conditions "[dict get $budget corner], [dict get $budget vdd] V, [dict get $budget temp] C"

    set noise_command [dict get $budget noise_command]
    set psr_command [dict get $budget psr_command]

    set text {}
    lappend text \
        ".. Generated file, do not edit. Written by tcl/noise_budget.tcl" \
        "   (make noise-table) at $conditions, imbalance $imbalance, no mismatch" \
        "   in the noise run and the worst psr mismatch sample in the supply row," \
        "   with the core extracted from its layout, from these runs:" \
        "   $noise_command" \
        "   $psr_command" \
        ""
    lappend text \
        [wrap "The channel's input noise is the rms density over the $band band of\
            a .noise run of the whole channel, divided by the gain from the bridge's\
            differential output to VOUT at 22 kHz, [format %.2f [dict get $budget gain]]\
            ([format %.2f [dict get $budget gain_db]] dB). Every noise source is\
            referred to the input in the same way, and the sources are added in\
            power by block. The core is simulated from its extracted layout, and\
            its devices are assigned to blocks by model and gate net. The run is\
            at $conditions with the bridge at $imbalance imbalance and no\
            mismatch."] \
        "" \
        [wrap "Supply noise is assumed white at $supply on VDD and VBR together.\
            It reaches the input through the supply rejection at 22 kHz of the\
            worst of $samples mismatch samples at each of +[format %g $magnitude]% and\
            -[format %g $magnitude]% imbalance, $psr dB (sample [dict get $budget psr_sample]\
            at $worst_imbalance), in the same corner, supply and temperature."] \
        ""
    lappend text \
        "The contribution of each block is given in the following table." \
        "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "" \
        "   * - Block" \
        "     - Density (nV/rtHz)" \
        "     - Share (%)"
    foreach row [dict get $budget rows] {
        lassign $row block label power
        if {$block eq "supply"} {
            set label "Supply, $supply at $psr dB (worst mismatch sample)"
        }
        lappend text \
            "   * - $label" \
            "     - [nv [expr {sqrt($power)}]]" \
            "     - [format %.1f [dict get $share_of $block]]"
    }
    lappend text \
        "   * - Total" \
        "     - [nv $total]" \
        "     - 100.0" \
        ""
    set closing "The largest contributor is the\
        [string tolower [dict get $label_of $largest] 0 0], with\
        [format %.1f [dict get $share_of $largest]]% of the noise power.\
        Without the supply the total is [nv [dict get $budget channel]] nV/rtHz,\
        which is the noise bench's vn_nv. The bridge row is within\
        [format %g [expr {100 * $tolerance}]]% of the thermal noise of the\
        [format %g [expr {$gauge_ohms / 1e3}]] kohm gauges at [format %g $gauge_kelvin] K,\
        [format %.3f [expr {1e9 * [dict get $budget gauges]}]]\
        nV/rtHz at this imbalance. The bias row holds the bench's 10 Mohm\
        reference resistor at IBIAS as well."
    set dummies [dict get $budget dummies]
    if {$dummies == 1} {
        append closing " The core's one dummy device, with every terminal on\
            one net, is counted on its own row."
    } elseif {$dummies > 1} {
        append closing " The core's $dummies dummy devices, with every terminal\
            on one net, are counted on their own row."
    }
    if {[llength [dict get $budget unclassified]] > 0} {
        append closing " The following core devices fit no block and are\
            counted as other core devices:\
            [join [dict get $budget unclassified] {, }]."
    }
    lappend text [wrap $closing] ""

    lappend text \
        [wrap "The table is written by tcl/noise_budget.tcl from the two runs\
            below. The noise bench writes the band total of every noise source\
            to noise_budget.out in its run folder. The supply rejection is the\
            largest psr_db (VDD and VBR rippled together) among the psr bench's\
            mismatch samples, which run with sign-off's fixed seeds."] \
        "" \
        "::" \
        "" \
        "   $noise_command" \
        "   $psr_command" \
        ""

    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts -nonewline $channel [join $text \n]
    close $channel
    file rename -force $path.part $path
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc noise_budget::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh tcl/noise_budget.tcl NOISE_RUN_FOLDER PSR_BENCH_FOLDER OUTPUT_FILE"
    }
    lassign $arguments noise_folder psr_folder output
    set budget [budget $noise_folder $psr_folder]
    foreach entry [dict get $budget unclassified] {
        puts stderr "noise_budget: core device $entry fits no block"
    }
    write_table $output $budget
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise_budget::main $argv} message]} {
        puts stderr "noise_budget: $message"
        exit 1
    }
}
