# ============================================================================
# offset_budget.tcl: residual imbalance of a psr sample by source
# ============================================================================

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] noise_budget.tcl]

namespace eval offset_budget {
    namespace export device_class read_cells classify switch_cells shares \
        worst_sample check_runs budget write_table main

    # Source groups: key, label, cells and the kit models within them.
    # Cells are split by model only, since each model has its own mismatch
    # parameter (the preamplifier's tail and bias diode share the pair's
    # model, and their mismatch is common mode).
    variable groups {
        pair           "Preamplifier input pair"            {preamp}                      {pfet_01v8_lvt}
        loads          "Preamplifier loads"                 {preamp}                      {res_high_po}
        loopgm         "loopgm"                             {loopgm}                      *
        balancing      "Balancing pair and MIMs"            {balpair}                     *
        gatecm         "gatecm"                             {gatecm}                      *
        bias           "Bias"                               {bias}                        *
        gain           "Gain stage"                         {gainamp gainreplica gainfb}  *
    }

    # loopgm by model, for its own table
    variable loopgm_groups {
        loopgm_pair     "Input pair (pfet_01v8_lvt)"                   {loopgm}  {pfet_01v8_lvt}
        loopgm_mirrors  "Fold mirrors, sinks, pull-downs (nfet_01v8)"  {loopgm}  {nfet_01v8}
        loopgm_sources  "Gate sources, tail, boost (pfet_01v8)"        {loopgm}  {pfet_01v8}
    }

    # The kit's mismatch parameters of each model
    variable mismatch {
        pfet_01v8_lvt  {sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt}
        pfet_01v8      {sw_mm_vth0_sky130_fd_pr__pfet_01v8}
        nfet_01v8      {sw_mm_vth0_sky130_fd_pr__nfet_01v8}
        nfet_01v8_lvt  {sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt}
        res_high_po    {sw_mm_sky130_fd_pr__res_high_po sw_mm_sky130_fd_pr__res_generic_po_head}
        cap_mim_m3_1   {sw_mm_cmim}
    }

    # Largest remainder, full run less the nominal and every share
    variable interaction_limit 0.05
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# Kit model of a device line without its prefix and width suffix
# (res_high_po for sky130_fd_pr__res_high_po_2p85), or an empty string for
# a line that is no kit device.
proc offset_budget::device_class {line} {
    set fields [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $fields 0]]} {
        return ""
    }
    set positional {}
    foreach field [lrange $fields 1 end] {
        if {[string first = $field] >= 0} {
            break
        }
        lappend positional $field
    }
    set model [string tolower [lindex $positional end]]
    if {![regexp {^sky130_fd_pr__(\w+?)(_[0-9]p[0-9]+)?$} $model -> family]} {
        return ""
    }
    set nodes [expr {[llength $positional] - 1}]
    set wanted [expr {[string match res_* $family] ? 3 : [string match cap_* $family] ? 2 : 4}]
    if {$nodes != $wanted} {
        error "kit device line '$line' has $nodes nodes, not $wanted"
    }
    return $family
}

# Lines of a netlist, each tagged with its subckt (empty at the top level)
# and its device class. Kit devices at the top level are refused.
proc offset_budget::read_cells {path} {
    set lines {}
    set subckt ""
    foreach line [split [noise_budget::read_text $path] \n] {
        if {[string index $line 0] eq "+"} {
            error "$path: continuation lines are not read"
        }
        set keyword [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$keyword eq ".subckt"} {
            if {$subckt ne ""} {
                error "$path: subckt [lindex $line 1] inside $subckt"
            }
            set subckt [string tolower [lindex $line 1]]
            lappend lines [list $line $subckt subckt]
            continue
        }
        if {$keyword eq ".ends"} {
            if {$subckt eq ""} {
                error "$path: .ends outside a subckt"
            }
            lappend lines [list $line $subckt ends]
            set subckt ""
            continue
        }
        set class [device_class $line]
        if {$class ne "" && $subckt eq ""} {
            error "$path: kit device outside a subckt: $line"
        }
        lappend lines [list $line $subckt $class]
    }
    if {$subckt ne ""} {
        error "$path: subckt $subckt has no .ends"
    }
    return $lines
}

# Group key of every kit device, from a groups list. A device that falls in
# no group, or in two, is an error.
proc offset_budget::classify {lines groups} {
    set keys {}
    foreach entry $lines {
        lassign $entry line subckt class
        if {$class in {"" subckt ends}} {
            lappend keys ""
            continue
        }
        set found {}
        foreach {key label cells wanted} $groups {
            if {$subckt in $cells && ($wanted eq "*" || $class in $wanted)} {
                lappend found $key
            }
        }
        if {[llength $found] != 1} {
            error "device in $subckt falls in [llength $found] groups: $line"
        }
        lappend keys [lindex $found 0]
    }
    return $keys
}

# The netlist with mismatch on only in the devices whose key is in keep. A
# cell with nothing kept gets a local MC_MM_SWITCH of 0, and a cell with
# some kept gets the kit's mismatch parameters of its other models at 0.
# The netlist keeps its structure, so every device keeps its draw. Wrapping
# devices in subckts of their own changes the draws of the whole netlist.
proc offset_budget::switch_cells {lines keys keep} {
    variable mismatch
    set kept [dict create]
    set dropped [dict create]
    foreach entry $lines key $keys {
        if {$key eq ""} {
            continue
        }
        lassign $entry line subckt class
        dict set kept $subckt {}
        dict set dropped $subckt {}
    }
    foreach entry $lines key $keys {
        if {$key eq ""} {
            continue
        }
        lassign $entry line subckt class
        if {$key in $keep} {
            dict lappend kept $subckt $class
        } else {
            dict lappend dropped $subckt $class
        }
    }

    set output {}
    foreach entry $lines {
        lassign $entry line subckt class
        lappend output $line
        if {$class ne "subckt" || ![dict exists $kept $subckt]} {
            continue
        }
        set on [lsort -unique [dict get $kept $subckt]]
        set off [lsort -unique [dict get $dropped $subckt]]
        if {[llength $on] == 0} {
            lappend output ".param MC_MM_SWITCH=0"
            continue
        }
        foreach family $off {
            if {$family in $on} {
                error "cell $subckt holds $family devices both in and out of the kept groups"
            }
            if {![dict exists $mismatch $family]} {
                error "no mismatch parameter is known for $family in $subckt"
            }
            foreach name [dict get $mismatch $family] {
                lappend output ".param $name=0"
            }
        }
    }
    return [join $output \n]
}

# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

# Shares of the residual from the runs with one group on each. runs holds
# full, nominal and every key of order. The interaction is what is left of
# the full run after the nominal and every share.
proc offset_budget::shares {runs order} {
    foreach name [list full nominal {*}$order] {
        if {![dict exists $runs $name]} {
            error "no run $name"
        }
    }
    set nominal [dict get $runs nominal]
    set result [dict create]
    set sum 0.0
    foreach key $order {
        set share [expr {[dict get $runs $key] - $nominal}]
        dict set result $key $share
        set sum [expr {$sum + $share}]
    }
    dict set result nominal $nominal
    dict set result interaction [expr {[dict get $runs full] - $nominal - $sum}]
    return $result
}

# The psr sample with the least rejection at one corner, from a psr bench
# folder of sign-off's own draws (OUT/spec/psr).
proc offset_budget::worst_sample {bench_folder corner} {
    set samples [noise_budget::psr_samples $bench_folder $corner]
    set values [dict create]
    dict for {folder sample} $samples {
        set deck [noise_budget::read_text [file join $folder run.sp]]
        if {![regexp -line {^\.param MC_MM_SWITCH=1$} $deck]} {
            error "$folder is not a mismatch sample"
        }
        if {![regexp -line {^\.option seed=(\d+)\M} $deck -> seed] || $seed ne [dict get $sample sample]} {
            error "$folder is not sign-off's draw of sample [dict get $sample sample]"
        }
        set log [file join $folder run.log]
        dict set values $folder [noise_budget::figure [noise_budget::read_log_figures $log] psr_db $log]
    }
    set worst [noise_budget::worst_run $values]
    return [dict create folder $worst psr_db [dict get $values $worst] \
        imbalance [dict get $samples $worst imbalance] sample [dict get $samples $worst sample]]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# One diagnostic copy of a sample's deck. The header's switch is replaced
# when global is given, and cells is the netlist text to include.
proc offset_budget::run_copy {sample folder cells {global ""}} {
    file mkdir $folder
    set deck [noise_budget::read_text [file join $sample run.sp]]
    if {$global ne ""} {
        if {![regsub -all -line {^\.param MC_MM_SWITCH=1$} $deck ".param MC_MM_SWITCH=$global" deck]} {
            error "$sample/run.sp does not set MC_MM_SWITCH=1"
        }
    }
    foreach {name text} [list run.sp $deck cells.spice $cells] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    set folder [file normalize $folder]
    set ::env(SPICE_USERINIT_DIR) [file join [file dirname [file dirname [file dirname [file normalize $sample]]]] spice]
    if {![file exists [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]} {
        error "no .spiceinit beside the runs of $sample"
    }
    set log [file join $folder run.log]
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b run.sp >run.log 2>&1} sh $folder} message]} {
        error "ngspice failed in $folder: $message"
    }
    set text [noise_budget::read_text $log]
    foreach pattern {{(?m)^\s*(Error|Fatal)\b} {Transient op} {(?mi)^Undefined parameter} \
                     {(?m)^Too (few|many) parameters}} {
        if {[regexp $pattern $text match]} {
            error "$log: $match"
        }
    }
    set figures [noise_budget::read_log_figures $log]
    return [dict create \
        residual_uv [noise_budget::figure $figures residual_uv $log] \
        loopgm_input_mv [noise_budget::figure $figures loopgm_input_mv $log] \
        psr_db [noise_budget::figure $figures psr_db $log]]
}

# The copy of the sample must repeat its figure, and the copy with every
# cell switched off locally must equal the copy with the kit's own switch
# off. Both are exact, since the decks differ only in the switch.
proc offset_budget::check_runs {sample full nominal local} {
    set figures [noise_budget::read_log_figures [file join $sample run.log]]
    foreach name {residual_uv psr_db} {
        set original [noise_budget::figure $figures $name $sample/run.log]
        if {abs([dict get $full $name] - $original) > 1e-6 * abs($original)} {
            error "the copy of $sample gives $name [dict get $full $name] against $original"
        }
        if {abs([dict get $local $name] - [dict get $nominal $name]) > 1e-6 * abs([dict get $nominal $name])} {
            error "local switches give $name [dict get $local $name], the kit's switch [dict get $nominal $name]"
        }
    }
}

proc offset_budget::budget {bench_folder corner runs_folder} {
    variable groups
    variable loopgm_groups
    variable interaction_limit
    set worst [worst_sample $bench_folder $corner]
    set sample [dict get $worst folder]
    set lines [read_cells [file join $sample cells.spice]]
    set keys [classify $lines $groups]
    set split_groups $loopgm_groups
    foreach {key label cells class} $groups {
        if {$key ne "loopgm"} {
            lappend split_groups $key $label $cells $class
        }
    }
    set loopgm_keys [classify $lines $split_groups]
    set base [file join $runs_folder $corner]
    file delete -force $base

    set figures [dict create]
    dict set figures full [run_copy $sample $base/full [join [lmap entry $lines {lindex $entry 0}] \n]]
    dict set figures nominal [run_copy $sample $base/nominal [join [lmap entry $lines {lindex $entry 0}] \n] 0]
    dict set figures local [run_copy $sample $base/local [switch_cells $lines $keys {}]]
    check_runs $sample [dict get $figures full] [dict get $figures nominal] [dict get $figures local]
    foreach {key label cells class} $groups {
        dict set figures $key [run_copy $sample $base/$key [switch_cells $lines $keys [list $key]]]
    }
    foreach {key label cells class} $loopgm_groups {
        dict set figures $key [run_copy $sample $base/$key [switch_cells $lines $loopgm_keys [list $key]]]
    }

    set residuals [dict map {name run} $figures {dict get $run residual_uv}]
    set loop_inputs [dict map {name run} $figures {dict get $run loopgm_input_mv}]
    set order [lmap {key label cells class} $groups {set key}]
    set loopgm_order [lmap {key label cells class} $loopgm_groups {set key}]
    set result [shares $residuals $order]
    set loopgm_result [shares [dict merge $residuals [dict create full [dict get $residuals loopgm]]] $loopgm_order]

    set moved [expr {[dict get $residuals full] - [dict get $residuals nominal]}]
    if {abs([dict get $result interaction]) > $interaction_limit * abs($moved)} {
        error "at $corner the shares leave [format %.1f [dict get $result interaction]] uV of\
            [format %.1f $moved] uV, so the sources do not add"
    }

    # loopgm's own offset at its input, and the gain that divides it
    set loop_offset [expr {[dict get $loop_inputs loopgm] - [dict get $loop_inputs nominal]}]
    set gain [expr {-1e3 * $loop_offset / [dict get $result loopgm]}]
    return [dict create corner $corner worst $worst residuals $residuals result $result \
        loopgm_result $loopgm_result loop_inputs $loop_inputs loop_offset $loop_offset gain $gain \
        psr [dict map {name run} $figures {dict get $run psr_db}]]
}

# Share of each main source in every sample at one imbalance, for the
# spread of each. What the listed sources leave is counted as the rest.
proc offset_budget::spread {bench_folder corner imbalance runs_folder keys} {
    variable groups
    set samples [noise_budget::psr_samples $bench_folder $corner]
    set base [file join $runs_folder spread_$corner]
    file delete -force $base
    set result [dict create]
    dict for {folder sample} $samples {
        if {[dict get $sample imbalance] != $imbalance} {
            continue
        }
        set number [dict get $sample sample]
        set lines [read_cells [file join $folder cells.spice]]
        set group_keys [classify $lines $groups]
        set text [join [lmap entry $lines {lindex $entry 0}] \n]
        set runs [dict create]
        dict set runs full [dict get [run_copy $folder $base/$number/full $text] residual_uv]
        dict set runs nominal [dict get [run_copy $folder $base/$number/nominal $text 0] residual_uv]
        foreach key $keys {
            dict set runs $key [dict get [run_copy $folder $base/$number/$key [switch_cells $lines $group_keys [list $key]]] residual_uv]
        }
        set shares [shares $runs $keys]
        set rest [dict get $shares interaction]
        foreach key $keys {
            dict lappend result $key [dict get $shares $key]
        }
        dict lappend result rest $rest
        dict lappend result residual [dict get $runs full]
    }
    if {[dict size $result] == 0} {
        error "$bench_folder has no samples at $corner and imbalance $imbalance"
    }
    return $result
}

proc offset_budget::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs two values or more"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

proc offset_budget::write_table {budgets} {
    variable groups
    variable loopgm_groups
    set text {}
    foreach budget $budgets {
        set worst [dict get $budget worst]
        set result [dict get $budget result]
        set psr [dict get $budget psr]
        lappend text "" [format "%s, sample %d at imbalance %+g%%, psr %.2f dB, residual %.1f uV" \
            [dict get $budget corner] [dict get $worst sample] [expr {100.0 * [dict get $worst imbalance]}] \
            [dict get $worst psr_db] [dict get $budget residuals full]]
        lappend text [format "  %-36s %10s %14s" Source "Share (uV)" "psr alone (dB)"]
        foreach {key label cells class} $groups {
            lappend text [format "  %-36s %10.1f %14.2f" $label [dict get $result $key] [dict get $psr $key]]
        }
        lappend text [format "  %-36s %10.1f %14.2f" "Mismatch off" [dict get $result nominal] [dict get $psr nominal]]
        lappend text [format "  %-36s %10.1f" "Interaction" [dict get $result interaction]]
        lappend text [format "  %-36s %10.1f %14.2f" "Sample" [dict get $budget residuals full] [dict get $psr full]]
        lappend text [format "  loopgm offset %.3f mV at its input over a preamplifier gain of %.2f" \
            [expr {-[dict get $budget loop_offset]}] [dict get $budget gain]]
        set loopgm_result [dict get $budget loopgm_result]
        foreach {key label cells class} $loopgm_groups {
            set input [expr {[dict get $budget loop_inputs $key] - [dict get $budget loop_inputs nominal]}]
            lappend text [format "    %-34s %10.1f uV %8.3f mV at loopgm" $label [dict get $loopgm_result $key] [expr {-$input}]]
        }
        lappend text [format "    %-34s %10.1f uV" "Interaction" [dict get $loopgm_result interaction]]
    }
    return [join $text \n]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc offset_budget::main {arguments} {
    set spread_corners {}
    if {[lindex $arguments 0] eq "-spread"} {
        set arguments [lassign $arguments -> spread_corners]
        set spread_corners [split $spread_corners ,]
    }
    if {[llength $arguments] < 3} {
        error "usage: tclsh tcl/offset_budget.tcl ?-spread CORNERS? PSR_BENCH_FOLDER RUNS_FOLDER CORNER..."
    }
    set arguments [lassign $arguments bench_folder runs_folder]
    set budgets [lmap corner $arguments {budget $bench_folder $corner $runs_folder}]
    set table [write_table $budgets]
    foreach corner $spread_corners {
        set keys {pair loads loopgm}
        set values [spread $bench_folder $corner 0.01 $runs_folder $keys]
        append table [format "\n\n%s, %d samples at +1%%, sigma of each share" $corner [llength [dict get $values residual]]]
        foreach key [list {*}$keys rest residual] label {"Preamplifier input pair" "Preamplifier loads" loopgm
                "Rest and interaction" "Residual"} {
            append table [format "\n  %-36s %8.1f uV" $label [sigma [dict get $values $key]]]
        }
    }
    puts $table
    set channel [open [file join $runs_folder offset_budget.txt] w]
    puts $channel $table
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {offset_budget::main $argv} message]} {
        puts stderr "offset_budget: $message"
        exit 1
    }
}
