# ============================================================================
# strap_resistance.tcl: source and drain strap resistance of the balancing pair
# ============================================================================

package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl spice_lines.tcl]

namespace eval straps {
    namespace export read_subckt read_ports read_rnodes net_of fingers plates \
        weighted_shares reachable nearest_node mean effective worst deck \
        read_voltages measure main

    variable branch_current 0.9e-3
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}

    # Balancing devices, each drain net named as its port
    variable devices {
        a {gate GA source VBR drain BRA}
        b {gate GB source VBR drain BRB}
    }
}

# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

proc straps::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Resistors and devices of one subckt, with continuation lines joined
proc straps::read_subckt {path name} {
    variable number
    set lines [spice::logical_lines [read_file $path]]

    set inside 0
    set found 0
    set resistors {}
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $name}]
            if {$inside} { set found 1; set ports [lrange $words 2 end] }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        switch -- [string index $first 0] {
            r {
                if {[llength $words] < 4 || ![regexp $number [lindex $words 3]]} {
                    error "resistor line not understood: $line"
                }
                lappend resistors [lrange $words 1 3]
            }
            x {
                set nodes {}
                set parameters {}
                set model ""
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        lassign [split $word =] key value
                        dict set parameters $key $value
                    } else {
                        lappend nodes $word
                    }
                }
                if {[llength $nodes] < 2} {
                    error "device line not understood: $line"
                }
                set model [lindex $nodes end]
                lappend devices [dict create name [lindex $words 0] nodes [lrange $nodes 0 end-1] \
                    model $model parameters $parameters]
            }
        }
    }
    if {!$found} {
        error "no subckt $name in $path"
    }
    return [dict create ports $ports resistors $resistors devices $devices]
}

# Net of a network node: VBR.t11 and VBR.n98 belong to VBR
proc straps::net_of {node} {
    if {[regexp {^(.+)\.[tn]\d+$} $node -> net]} {
        return $net
    }
    return $node
}

# Port label boxes from the .ext file
proc straps::read_ports {path} {
    set ports {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^port\s+"([^"]+)"\s+\d+\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> name x1 y1 x2 y2]} {
            dict set ports $name [list $x1 $y1 $x2 $y2]
        }
    }
    return $ports
}

# Node positions from the .res.ext file
proc straps::read_rnodes {path} {
    set nodes {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^rnode\s+"([^"]+)"\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)} $line -> name x y]} {
            dict set nodes $name [list $x $y]
        }
    }
    return $nodes
}

# ----------------------------------------------------------------------------
# Terminals
# ----------------------------------------------------------------------------

# Fingers of one device: every four-terminal device whose gate is on the
# gate net and whose channel joins the source and drain nets.
proc straps::fingers {devices gate source drain} {
    set result {}
    foreach device $devices {
        set nodes [dict get $device nodes]
        if {[llength $nodes] != 4 || [net_of [lindex $nodes 1]] ne $gate} {
            continue
        }
        lassign $nodes first - second
        if {[net_of $first] eq $source && [net_of $second] eq $drain} {
            set pair [list $first $second]
        } elseif {[net_of $second] eq $source && [net_of $first] eq $drain} {
            set pair [list $second $first]
        } else {
            error "[dict get $device name] has its gate on $gate but joins\
                [net_of $first] and [net_of $second], not $source and $drain"
        }
        if {![dict exists $device parameters w]} {
            error "[dict get $device name] has no width"
        }
        lappend result [list {*}$pair [dict get $device parameters w]]
    }
    if {[llength $result] == 0} {
        error "no finger with its gate on $gate between $source and $drain"
    }
    return $result
}

# Plate terminals on the bottom net of the capacitors whose top is on the gate net
proc straps::plates {devices gate bottom} {
    set result {}
    foreach device $devices {
        set nodes [dict get $device nodes]
        if {[llength $nodes] != 2 || [string first cap_mim [dict get $device model]] < 0} {
            continue
        }
        lassign $nodes top plate
        if {[net_of $top] eq $gate && [net_of $plate] eq $bottom} {
            lappend result $plate
        }
    }
    if {[llength $result] == 0} {
        error "no MIM from $gate to $bottom"
    }
    return $result
}

# Share of a total for each width
proc straps::weighted_shares {widths total} {
    set sum 0.0
    foreach width $widths {
        if {$width <= 0} { error "finger width $width is not positive" }
        set sum [expr {$sum + $width}]
    }
    set shares {}
    foreach width $widths {
        lappend shares [expr {$total * $width / $sum}]
    }
    return $shares
}

# Nodes reached from a start node over the resistors
proc straps::reachable {resistors start} {
    set neighbours {}
    foreach resistor $resistors {
        lassign $resistor a b
        dict lappend neighbours $a $b
        dict lappend neighbours $b $a
    }
    set seen [dict create $start 1]
    set queue [list $start]
    while {[llength $queue] > 0} {
        set queue [lassign $queue node]
        if {![dict exists $neighbours $node]} {
            continue
        }
        foreach next [dict get $neighbours $node] {
            if {![dict exists $seen $next]} {
                dict set seen $next 1
                lappend queue $next
            }
        }
    }
    return [dict keys $seen]
}

# Node of a net nearest to x within the y range of a box, no farther in x
# than the box is high
proc straps::nearest_node {rnodes net x box} {
    lassign $box x1 y1 x2 y2
    set reach [expr {abs($y2 - $y1)}]
    set best ""
    set distance Inf
    dict for {name position} $rnodes {
        lassign $position nx ny
        if {[net_of $name] ne $net || $ny < min($y1, $y2) || $ny > max($y1, $y2)} {
            continue
        }
        if {abs($nx - $x) < $distance} {
            set distance [expr {abs($nx - $x)}]
            set best $name
        }
    }
    if {$best eq "" || $distance > $reach} {
        error "no node of $net level with its port within $reach of x = $x"
    }
    return $best
}

# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

proc straps::mean {values {weights {}}} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    if {[llength $weights] == 0} {
        set weights [lrepeat [llength $values] 1.0]
    }
    if {[llength $weights] != [llength $values]} {
        error "[llength $values] values against [llength $weights] weights"
    }
    set sum 0.0
    set total 0.0
    foreach value $values weight $weights {
        set sum [expr {$sum + $value * $weight}]
        set total [expr {$total + $weight}]
    }
    return [expr {$sum / $total}]
}

# Resistance seen by a current from the weighted mean of its terminals to a point
proc straps::effective {terminal_volts weights point_volts current} {
    if {$current == 0} {
        error "no current"
    }
    return [expr {abs([mean $terminal_volts $weights] - $point_volts) / $current}]
}

proc straps::worst {figures} {
    if {[llength $figures] == 0} {
        error "worst of no figures"
    }
    set result ""
    foreach {name value} $figures {
        if {$result eq "" || $value > [lindex $result 1]} {
            set result [list $name $value]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# DC run
# ----------------------------------------------------------------------------

# Deck of the networks of the given nets. Every port is held at 0 V, and
# each injection is {node amps}, positive into the network.
proc straps::deck {resistors nets ports injections probes} {
    set index 0
    set element 0
    set names {}
    set lines [list "* resistor networks of [join $nets {, }]" ""]
    foreach resistor $resistors {
        lassign $resistor a b value
        if {[net_of $a] ni $nets || [net_of $b] ni $nets} {
            continue
        }
        foreach node [list $a $b] {
            if {![dict exists $names $node]} {
                dict set names $node n[incr index]
            }
        }
        lappend lines "r[incr element] [dict get $names $a] [dict get $names $b] $value"
    }
    foreach node [concat $ports [lmap injection $injections {lindex $injection 0}] $probes] {
        if {![dict exists $names $node]} {
            error "node $node is on no resistor of [join $nets {, }]"
        }
    }
    foreach port $ports {
        lappend lines "vport[incr element] [dict get $names $port] 0 dc 0"
    }
    foreach injection $injections {
        lassign $injection node amps
        lappend lines "iin[incr element] 0 [dict get $names $node] dc $amps"
    }
    lappend lines "" ".control" "set num_threads=1" "set numdgt=12" "op"
    foreach probe [lsort -unique $probes] {
        lappend lines "echo probe $probe"
        lappend lines "print v([dict get $names $probe])"
    }
    lappend lines "quit" ".endc" ".end" ""
    return [join $lines \n]
}

proc straps::read_voltages {text probes} {
    variable number
    set volts {}
    set node ""
    foreach line [split $text \n] {
        if {[regexp {^probe\s+(\S+)\s*$} $line -> node]} {
            continue
        }
        if {$node ne "" && [regexp {^v\(\S+\)\s*=\s*(\S+)\s*$} $line -> value]} {
            if {![regexp $number $value]} {
                error "voltage of $node not understood: $value"
            }
            dict set volts $node $value
            set node ""
        }
    }
    foreach probe $probes {
        if {![dict exists $volts $probe]} {
            error "ngspice gave no voltage for $probe"
        }
    }
    return $volts
}

proc straps::run {folder deck probes} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set path [file join $folder straps_dc.spice]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ngspice failed on $path: [string range $output end-400 end]"
    }
    set channel [open [file join $folder straps_dc.log] w]
    puts -nonewline $channel $output
    close $channel
    return [read_voltages $output $probes]
}

# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

proc straps::volts_of {volts nodes} {
    return [lmap node $nodes { dict get $volts $node }]
}

proc straps::measure {folder} {
    variable devices
    variable branch_current
    set netlist [read_subckt [file join $folder huab_core_flat.spice] huab_core_flat]
    set labels [read_ports [file join $folder huab_core_flat.ext]]
    set rnodes [read_rnodes [file join $folder huab_core_flat.res.ext]]
    set resistors [dict get $netlist resistors]

    foreach port {VBR BRA BRB GA GB} {
        if {$port ni [dict get $netlist ports] || ![dict exists $labels $port]} {
            error "port $port is missing from the extracted core"
        }
    }

    # Terminals and probe points
    set injections {}
    set probes {}
    set nets {}
    set ports {}
    set plan {}
    dict for {key device} $devices {
        dict with device {}
        set found [fingers [dict get $netlist devices] $gate $source $drain]
        set sources [lmap finger $found {lindex $finger 0}]
        set drains  [lmap finger $found {lindex $finger 1}]
        set widths  [lmap finger $found {lindex $finger 2}]
        set kelvin  [plates [dict get $netlist devices] $gate $source]
        set x [mean [lmap node $drains {
            if {![dict exists $rnodes $node]} { error "no position for $node" }
            lindex [dict get $rnodes $node] 0
        }] $widths]
        set middle [nearest_node $rnodes $drain $x [dict get $labels $drain]]

        set shares [weighted_shares $widths $branch_current]
        foreach node $sources share $shares {
            lappend injections [list $node [expr {-$share}]]
        }
        foreach node $drains share $shares {
            lappend injections [list $node $share]
        }
        lappend probes {*}$sources {*}$drains {*}$kelvin $middle $drain
        lappend nets $source $drain
        lappend ports $source $drain
        dict set plan $key [dict create sources $sources drains $drains widths $widths \
            kelvin $kelvin middle $middle port $drain]
    }
    set nets [lsort -unique $nets]
    set ports [lsort -unique $ports]

    # Every terminal must hang on its port's network
    foreach port $ports {
        set reached [reachable $resistors $port]
        foreach node $probes {
            if {[net_of $node] eq $port && $node ni $reached} {
                error "$node is not joined to $port by the extracted network"
            }
        }
    }

    set volts [run $folder [deck $resistors $nets $ports $injections $probes] $probes]

    set figures {}
    dict for {key entry} $plan {
        dict with entry {}
        set kelvin_volts [mean [volts_of $volts $kelvin]]
        dict set figures rs_$key [effective [volts_of $volts $sources] $widths $kelvin_volts $branch_current]
        dict set figures rd_${key}_port [effective [volts_of $volts $drains] $widths \
            [dict get $volts $port] $branch_current]
        dict set figures rd_${key}_collector [effective [volts_of $volts $drains] $widths \
            [dict get $volts $middle] $branch_current]
        dict set figures fingers_$key [llength $sources]
    }
    dict set figures rs_worst [lindex [worst [list a [dict get $figures rs_a] b [dict get $figures rs_b]]] 1]
    return $figures
}

proc straps::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh layout/strap_resistance.tcl EXTRACTION_FOLDER"
    }
    set figures [measure [lindex $arguments 0]]
    foreach name {rs_a rs_b rs_worst rd_a_port rd_b_port rd_a_collector rd_b_collector} {
        puts [format "%-15s = %.4f ohm" $name [dict get $figures $name]]
    }
    foreach name {fingers_a fingers_b} {
        puts [format "%-15s = %d fingers" $name [dict get $figures $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {straps::main $argv} message]} {
        puts stderr "strap_resistance: $message"
        exit 1
    }
}
