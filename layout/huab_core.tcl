# ============================================================================
# huab_core.tcl: common-centroid layout of the HUAB core
# ============================================================================
# Run from the output folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc huab_core.tcl
# Coordinates are in um, x = 0 on the core's vertical axis.

# ----------------------------------------------------------------------------
# Placement patterns
# ----------------------------------------------------------------------------
# A is the positive half (MINP, RLN, MPA, CA), B the negative half,
# D a dummy, T a tap column. Input positions hold two cells each. In the
# MIM array, rows from the bottom, As and Ad are GA units to the source
# (CA) and to the drain (CAD), Bs and Bd those of GB.

set pattern(input) {
    {D A B B A D}
    {D B A A B D}
}
set pattern(balance) {D A B A B A B A B A B A B A B A T B A B A B A B A B A B A B A B D}
set pattern(load)    {D A B B A A B B A A B B A A B B A D}
set pattern(tail)    {T B T}
set pattern(mim) {
    {D  D  D  D  D  D  D  D  D  D}
    {D  Ad As As Ad As As Ad As D}
    {D  Bs Bd Bs Bs Bd Bs Bs Bd D}
    {D  Bd Bs Bs Bd Bs Bs Bd Bs D}
    {D  As Ad As As Ad As As Ad D}
    {D  D  D  D  D  D  D  D  D  D}
}

# ----------------------------------------------------------------------------
# Device units
# ----------------------------------------------------------------------------
# Each entry is a kit generator and its parameters, as held in the schematic.

set unit(input)         {sky130_fd_pr__pfet_01v8_lvt    {w 69.5 l 2 nf 9 guard 1}}
set unit(input_dummy)   {sky130_fd_pr__pfet_01v8_lvt    {w 69.5 l 2 nf 2 guard 1}}
set unit(balance)       {sky130_fd_pr__pfet_01v8        {w 50 l 0.15 nf 2 guard 0}}
set unit(balance_dummy) {sky130_fd_pr__pfet_01v8        {w 50 l 0.15 nf 1 guard 0}}
set unit(tail)          {sky130_fd_pr__pfet_01v8_lvt    {w 10 l 4 nf 16 guard 0}}
set unit(bias)          {sky130_fd_pr__pfet_01v8_lvt    {w 10 l 4 nf 4 guard 0}}
set unit(load)          {sky130_fd_pr__res_high_po_2p85 {w 2.85 l 29.25 guard 1 viagt 100 viagb 100}}
set unit(mim)           {sky130_fd_pr__cap_mim_m3_1     {w 25 l 25}}

# Depth of the dummy MIM ring's units
set unit(mim_dummy)     10

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Rows from the bottom: tail and bias, loads, input pair, balancing pair,
# MIM array. Values are the y of each block's centre line.

set plan(tail_y)     8.0
set plan(load_y)     34.5
set plan(input_y)    136.0
set plan(trunk_y)    215.0
set plan(balance_y)  249.0
set plan(apron_y)    282.5
set plan(edge)       125.0

# ----------------------------------------------------------------------------
# Generator messages
# ----------------------------------------------------------------------------
# The kit's generators clamp an out-of-range size, print one line on stderr
# and go on drawing. Every such line is collected and stops the script.

rename puts tcl_puts
proc puts {args} {
    set channel [lindex $args end-1]
    if {$channel eq "stderr"} {
        lappend ::generator_messages [lindex $args end]
    }
    tcl_puts {*}$args
}

proc fail_on_messages {what} {
    if {[llength $::generator_messages] > 0} {
        tcl_puts stderr "huab_core: the generator for $what said: [join $::generator_messages {; }]"
        exit 1
    }
}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

proc f {value} { return [format %.3f $value] }

proc select_box {x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    select_box $x1 $y1 $x2 $y2
    paint $layer
}

proc grown {layer x1 y1 x2 y2 margin} {
    rect $layer [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]
}

# Contacts are drawn as Magic's contact areas, which hold the cut and its
# minimum enclosure. The metal around each is drawn with the extra margin.
proc via {type x1 y1 x2 y2} {
    switch $type {
        mcon { grown li  $x1 $y1 $x2 $y2 0;    grown m1 $x1 $y1 $x2 $y2 0.06 }
        via1 { grown m1  $x1 $y1 $x2 $y2 0.05; grown m2 $x1 $y1 $x2 $y2 0.05 }
        via2 { grown m2  $x1 $y1 $x2 $y2 0.05; grown m3 $x1 $y1 $x2 $y2 0.05 }
        via3 { grown m3  $x1 $y1 $x2 $y2 0.05; grown m4 $x1 $y1 $x2 $y2 0.05 }
        via4 { grown m4  $x1 $y1 $x2 $y2 0;    grown m5 $x1 $y1 $x2 $y2 0.12 }
    }
    rect $type $x1 $y1 $x2 $y2
}

# Stack from metal1 (or metal2) up to metal4 (or metal5) over one area
proc stack {from to x1 y1 x2 y2} {
    set vias {via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $vias [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
}

# Tap strip: n or p, along x when wider than tall, metal1 on top if asked
proc tap {kind x1 y1 x2 y2 {metal 1}} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact   [expr {$kind eq "n" ? "nsc" : "psc"}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect $diffusion [expr {$x1 - 0.12}] $y1 [expr {$x2 + 0.12}] $y2
        rect li [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
        if {$metal} { rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}] }
    } else {
        rect $diffusion $x1 [expr {$y1 - 0.12}] $x2 [expr {$y2 + 0.12}]
        rect li $x1 [expr {$y1 - 0.08}] $x2 [expr {$y2 + 0.08}]
        if {$metal} { rect m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}] }
    }
    rect $contact $x1 $y1 $x2 $y2
    if {$metal} { rect mcon $x1 $y1 $x2 $y2 }
}

# Ring of tap strips through the four contact centre lines
proc tap_ring {kind left bottom right top} {
    tap $kind [expr {$left - 0.085}] [expr {$bottom - 0.085}] [expr {$right + 0.085}] [expr {$bottom + 0.085}]
    tap $kind [expr {$left - 0.085}] [expr {$top - 0.085}] [expr {$right + 0.085}] [expr {$top + 0.085}]
    tap $kind [expr {$left - 0.085}] [expr {$bottom - 0.085}] [expr {$left + 0.085}] [expr {$top + 0.085}]
    tap $kind [expr {$right - 0.085}] [expr {$bottom - 0.085}] [expr {$right + 0.085}] [expr {$top + 0.085}]
}

proc port_label {name index layer x1 y1 x2 y2} {
    select_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# Each unit is generated once through the kit's gencell, whose own
# instance is removed, and then placed by its origin as often as needed.

proc generate {name} {
    lassign $::unit($name) device parameters
    box values 0 0 0 0
    set ::generator_messages {}
    magic::gencell sky130::$device generated {*}$parameters
    fail_on_messages "$name ($device $parameters)"
    set cell [instance list celldef generated]
    select cell generated
    delete
    return $cell
}

proc generate_mim {name w l} {
    set ::unit($name) [list sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]]
    return [generate $name]
}

proc place {cell instance x y {orientation 0}} {
    box values 0 0 0 0
    set placed [getcell $cell $orientation child 0 0 parent [f $x]um [f $y]um]
    select cell $placed
    identify $instance
    select clear
}

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------
# Magic's script loader only prints a Tcl error and then exits with status
# 0, so the drawing runs under catch and any error ends Magic with status 1.

if {[catch {

cellname create huab_core
load huab_core
drc off

set cell(input)         [generate input]
set cell(input_dummy)   [generate input_dummy]
set cell(balance)       [generate balance]
set cell(balance_dummy) [generate balance_dummy]
set cell(tail)          [generate tail]
set cell(bias)          [generate bias]

set loads [llength $pattern(load)]
lset unit(load) 1 [concat [lindex $unit(load) 1] [list nx $loads]]
set cell(load) [generate load]

set mim_w [dict get [lindex $unit(mim) 1] w]
set mim_l [dict get [lindex $unit(mim) 1] l]
set mim_d $unit(mim_dummy)
set cell(mim)        [generate mim]
set cell(mim_side)   [generate_mim mim_side $mim_d $mim_l]
set cell(mim_end)    [generate_mim mim_end $mim_w $mim_d]
set cell(mim_corner) [generate_mim mim_corner $mim_d $mim_d]
unset unit(mim_side) unit(mim_end) unit(mim_corner)

# ============================================================================
# Input pair
# ============================================================================
# Cells of nine 69.5/2 fingers, each in its own tap ring on VDD, rings
# shared between neighbours. Row 1 lies above the channel that carries INP
# and INN, row 2 below it. The n-well is on VDD rather than the tail, so the
# body effect lifts the sources and gives the pair more Vsd at 85 C, 1.62 V.

set in_ring       10.875
set in_dummy_ring 2.86
set in_half_h     35.665
set in_pitch      [expr {2 * $in_ring}]
set in_stripe0    -10.305
set in_stripes    10
set yc            $plan(input_y)
set row_y [list [expr {$yc + 3.0 + $in_half_h}] [expr {$yc - 3.0 - $in_half_h}]]

# Bars across each row, relative to the row centre
set bar(A)    {18 22}
set bar(tail) {-2 2}
set bar(well) {8 11}
set bar(B)    {-22 -18}

# Risers outside the VSS ring
set riser(OUTN)       {-97.5 -96.0}
set riser(OUTP)       {96.0 97.5}
set riser(tail_left)  {-100.5 -99.0}
set riser(tail_right) {99.0 100.5}
set riser(well)       {-104.0 -102.5}

# Channel buses
set bus(INP) [list [expr {$yc + 0.5}] [expr {$yc + 1.7}]]
set bus(INN) [list [expr {$yc - 1.7}] [expr {$yc - 0.5}]]

# Expand each row into cells
set in_cells {}
foreach letters $pattern(input) y $row_y row {1 2} {
    set cells {}
    foreach letter $letters {
        if {$letter eq "D"} { lappend cells D } else { lappend cells $letter $letter }
    }
    set inner [expr {[llength $cells] - 2}]
    set x [expr {-($inner - 1) * $in_pitch / 2.0 - $in_ring - $in_dummy_ring}]
    for {set index 0} {$index < [llength $cells]} {incr index} {
        if {$index == 1 || $index == [llength $cells] - 1} {
            set x [expr {$x + $in_dummy_ring + $in_ring}]
        } elseif {$index > 1} {
            set x [expr {$x + $in_pitch}]
        }
        lappend in_cells [list $row [lindex $cells $index] $x $y]
    }
}
set in_left  [expr {[lindex $in_cells 0 2] - $in_dummy_ring}]
set in_right [expr {-$in_left}]

proc stripe_via {sx y range} {
    lassign $range b1 b2
    rect m1 [expr {$sx - 0.16}] [expr {$y + $b1 + 0.1}] [expr {$sx + 0.16}] [expr {$y + $b2 - 0.1}]
    via via1 [expr {$sx - 0.13}] [expr {$y + $b1 + 0.2}] [expr {$sx + 0.13}] [expr {$y + $b2 - 0.2}]
}

proc gate_bars {x y half} {
    foreach side {1 -1} {
        set y1 [expr {$y + $side * 34.955}]
        set y2 [expr {$y + $side * 35.185}]
        rect m1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
    }
}

foreach name {A B D} { set count($name) 0 }
foreach entry $in_cells {
    lassign $entry row letter x y

    # dummies: gate, drains and source on the well bar
    if {$letter eq "D"} {
        place $cell(input_dummy) "XIND[incr count(D)]" $x $y
        gate_bars $x $y 2.125
        rect m1 [expr {$x - 0.115}] [expr {$y + 34.7}] [expr {$x + 0.115}] [expr {$y + 35.0}]
        rect m1 [expr {$x - 0.115}] [expr {$y - 35.0}] [expr {$x + 0.115}] [expr {$y - 34.7}]
        foreach sx [list [expr {$x - 2.29}] $x [expr {$x + 2.29}]] {
            stripe_via $sx $y $bar(well)
        }
        continue
    }
    place $cell(input) "XIN$letter[incr count($letter)]" $x $y
    gate_bars $x $y 10.14

    # drains to the bar of the cell's half, sources to the tail bar
    for {set k 0} {$k < $in_stripes} {incr k} {
        set sx [expr {$x + $in_stripe0 + 2.29 * $k}]
        stripe_via $sx $y $bar([expr {$k % 2 == 0 ? $letter : "tail"}])
    }

    # gate stub into the channel, then down or up to the bus of its half
    set net [expr {$letter eq "A" ? "INP" : "INN"}]
    lassign $bus($net) c1 c2
    if {$row == 1} {
        set sx [expr {$x - 3.0}]
        rect m1 [expr {$sx - 0.13}] [expr {$yc + 2.15}] [expr {$sx + 0.13}] [expr {$y - 34.955}]
        via via1 [expr {$sx - 0.13}] [expr {$yc + 2.2}] [expr {$sx + 0.13}] [expr {$yc + 2.46}]
        rect m2 [expr {$sx - 0.2}] [expr {$c1 + 0.3}] [expr {$sx + 0.2}] [expr {$yc + 2.51}]
    } else {
        set sx [expr {$x + 3.0}]
        rect m1 [expr {$sx - 0.13}] [expr {$y + 34.955}] [expr {$sx + 0.13}] [expr {$yc - 2.15}]
        via via1 [expr {$sx - 0.13}] [expr {$yc - 2.46}] [expr {$sx + 0.13}] [expr {$yc - 2.2}]
        rect m2 [expr {$sx - 0.2}] [expr {$yc - 2.51}] [expr {$sx + 0.2}] [expr {$c2 - 0.3}]
    }
    set mid [expr {($c1 + $c2) / 2.0}]
    via via2 [expr {$sx - 0.14}] [expr {$mid - 0.14}] [expr {$sx + 0.14}] [expr {$mid + 0.14}]
    lappend bus_span($net) $sx
}

# One n-well on VDD over both rows and the channel
rect nwell [expr {$in_left - 0.265}] [expr {[lindex $row_y 1] - 35.845}] \
    [expr {$in_right + 0.265}] [expr {[lindex $row_y 0] + 35.845}]

# Ring columns, where the well bar ties each ring to VDD
set ring_x {}
foreach entry $in_cells {
    lassign $entry row letter x y
    set half [expr {$letter eq "D" ? $in_dummy_ring : $in_ring}]
    lappend ring_x [expr {$x - $half}] [expr {$x + $half}]
}
set ring_x [lsort -real -unique $ring_x]

# Row bars and their risers
foreach y $row_y {
    lassign $bar(A) b1 b2
    rect m2 [lindex $riser(OUTN) 0] [expr {$y + $b1}] [expr {$in_right - 5.0}] [expr {$y + $b2}]
    stack 2 4 [lindex $riser(OUTN) 0] [expr {$y + $b1}] [lindex $riser(OUTN) 1] [expr {$y + $b2}]
    lassign $bar(B) b1 b2
    rect m2 [expr {$in_left + 5.0}] [expr {$y + $b1}] [lindex $riser(OUTP) 1] [expr {$y + $b2}]
    stack 2 4 [lindex $riser(OUTP) 0] [expr {$y + $b1}] [lindex $riser(OUTP) 1] [expr {$y + $b2}]
    lassign $bar(tail) b1 b2
    rect m2 [lindex $riser(tail_left) 0] [expr {$y + $b1}] [lindex $riser(tail_right) 1] [expr {$y + $b2}]
    foreach side {tail_left tail_right} {
        stack 2 4 [lindex $riser($side) 0] [expr {$y + $b1}] [lindex $riser($side) 1] [expr {$y + $b2}]
    }
    lassign $bar(well) b1 b2
    rect m2 [lindex $riser(well) 0] [expr {$y + $b1}] [expr {$in_right + 0.5}] [expr {$y + $b2}]
    stack 2 4 [lindex $riser(well) 0] [expr {$y + $b1}] [lindex $riser(well) 1] [expr {$y + $b2}]
    foreach rx $ring_x {
        rect m1 [expr {$rx - 0.2}] [expr {$y + $b1 - 0.1}] [expr {$rx + 0.2}] [expr {$y + $b2 + 0.1}]
        rect mcon [expr {$rx - 0.085}] [expr {$y + $b1}] [expr {$rx + 0.085}] [expr {$y + $b2}]
        via via1 [expr {$rx - 0.13}] [expr {$y + $b1 + 0.1}] [expr {$rx + 0.13}] [expr {$y + $b2 - 0.1}]
    }
}

# Channel buses, INP out to the left edge and INN to the right
set span [lsort -real $bus_span(INP)]
rect m3 -$plan(edge) [lindex $bus(INP) 0] [expr {[lindex $span end] + 0.5}] [lindex $bus(INP) 1]
set span [lsort -real $bus_span(INN)]
rect m3 [expr {[lindex $span 0] - 0.5}] [lindex $bus(INN) 0] $plan(edge) [lindex $bus(INN) 1]

# VSS ring around the n-well
set vss_left   [expr {$in_left - 1.465}]
set vss_right  [expr {$in_right + 1.465}]
set vss_bottom [expr {[lindex $row_y 1] - 37.045}]
set vss_top    [expr {[lindex $row_y 0] + 37.045}]
tap_ring p $vss_left $vss_bottom $vss_right $vss_top

# ============================================================================
# Loads
# ============================================================================
# One generator cell of parallel strips in a VSS guard ring. The strips of
# each half are joined in series from the output at the top end of its
# first strip to VSS at the top end of its last. Neighbouring strips of one
# half are joined on metal1, others on metal2 above them.

set yl       $plan(load_y)
set strip0   -28.305
set strip_p  3.33
set pad_top  [list [expr {$yl + 14.6}] [expr {$yl + 16.645}]]
set pad_bot  [list [expr {$yl - 16.645}] [expr {$yl - 14.6}]]
set ring_top [expr {$yl + 17.155}]
set ring_bot [expr {$yl - 17.155}]
place $cell(load) XLOAD 0 $yl

proc strip_x {index} { return [expr {$::strip0 + $::strip_p * $index}] }

set strips(A) {}
set strips(B) {}
set index 0
foreach letter $pattern(load) {
    if {$letter eq "D"} {
        set sx [strip_x $index]
        rect m1 [expr {$sx - 0.6}] [expr {[lindex $pad_top 1] - 0.1}] [expr {$sx + 0.6}] [expr {$ring_top + 0.1}]
        rect m1 [expr {$sx - 0.6}] [expr {$ring_bot - 0.1}] [expr {$sx + 0.6}] [expr {[lindex $pad_bot 0] + 0.1}]
    } else {
        lappend strips($letter) $index
    }
    incr index
}
set strips(B) [lsort -integer -decreasing $strips(B)]

proc jumper {from to pad} {
    lassign $pad p1 p2
    set x1 [strip_x [expr {min($from, $to)}]]
    set x2 [strip_x [expr {max($from, $to)}]]
    if {abs($from - $to) == 1} {
        rect m1 $x1 $p1 $x2 $p2
    } else {
        set mid [expr {($p1 + $p2) / 2.0}]
        via via1 [expr {$x1 - 0.5}] [expr {$mid - 0.5}] [expr {$x1 + 0.5}] [expr {$mid + 0.5}]
        via via1 [expr {$x2 - 0.5}] [expr {$mid - 0.5}] [expr {$x2 + 0.5}] [expr {$mid + 0.5}]
        rect m2 [expr {$x1 - 0.6}] [expr {$mid - 0.6}] [expr {$x2 + 0.6}] [expr {$mid + 0.6}]
    }
}

foreach letter {A B} {
    set chain $strips($letter)
    for {set k 0} {$k < [llength $chain] - 1} {incr k} {
        jumper [lindex $chain $k] [lindex $chain [expr {$k + 1}]] \
            [expr {$k % 2 == 0 ? $pad_bot : $pad_top}]
    }
    set last [strip_x [lindex $chain end]]
    rect m1 [expr {$last - 0.6}] [expr {[lindex $pad_top 1] - 0.1}] [expr {$last + 0.6}] [expr {$ring_top + 0.1}]
    set load_out($letter) [strip_x [lindex $chain 0]]
}

# ============================================================================
# Tail and bias diode
# ============================================================================
# MBIAS between the two halves of MTAIL in one VDD n-well with an n-tap
# strip above. Gates join on metal1 bars at both ends of the fingers.

set yt $plan(tail_y)
set tail_cells {}
foreach letter $pattern(tail) x {-45.19 0.0 45.19} {
    if {$letter eq "T"} {
        lappend tail_cells [list tail $x [expr {$x - 34.32}] 16]
    } else {
        lappend tail_cells [list bias $x [expr {$x - 8.58}] 4]
    }
}

set tail_bar(VDD)  [list [expr {$yt + 0.8}] [expr {$yt + 4.2}]]
set tail_bar(drain) [list [expr {$yt - 4.2}] [expr {$yt - 0.8}]]
set count(T) 0
foreach entry $tail_cells {
    lassign $entry kind x first fingers
    if {$kind eq "tail"} {
        place $cell(tail) "XTAIL[incr count(T)]" $x $yt
    } else {
        place $cell(bias) XBIAS $x $yt
    }
    for {set k 0} {$k <= $fingers} {incr k} {
        set sx [expr {$first + 4.29 * $k}]
        set range [expr {$k % 2 == 0 ? $tail_bar(drain) : $tail_bar(VDD)}]
        lassign $range b1 b2
        rect m1 [expr {$sx - 0.16}] [expr {$b1 + 0.1}] [expr {$sx + 0.16}] [expr {$b2 - 0.1}]
        via via1 [expr {$sx - 0.13}] [expr {$b1 + 0.2}] [expr {$sx + 0.13}] [expr {$b2 - 0.2}]
    }
}

# Gate bars across all three devices
set tail_edge 79.5
rect m1 -$tail_edge [expr {$yt + 5.205}] $tail_edge [expr {$yt + 5.435}]
rect m1 -$tail_edge [expr {$yt - 5.435}] $tail_edge [expr {$yt - 5.205}]

# Drain bars: tail halves out to the risers, MBIAS drain to its gates
lassign $tail_bar(drain) b1 b2
rect m2 [lindex $riser(tail_left) 0] $b1 -10.6 $b2
rect m2 10.6 $b1 [lindex $riser(tail_right) 1] $b2
rect m2 -9.2 $b1 9.2 $b2
foreach side {tail_left tail_right} {
    stack 2 4 [lindex $riser($side) 0] $b1 [lindex $riser($side) 1] $b2
}
rect m1 -2.345 0.0 -1.945 [expr {$yt - 5.3}]
via via1 -2.275 1.0 -2.015 1.26
rect m2 -2.345 0.95 -1.945 $b1

# Source bar, n-tap and well
lassign $tail_bar(VDD) b1 b2
rect m2 -110.0 $b1 80.0 $b2
set tap_y [expr {$yt + 7.0}]
tap n -$tail_edge [expr {$tap_y - 0.085}] $tail_edge [expr {$tap_y + 0.085}]
foreach sx {-60.0 -30.0 30.0 60.0} {
    rect m2 [expr {$sx - 0.2}] $b2 [expr {$sx + 0.2}] [expr {$tap_y + 0.2}]
    via via1 [expr {$sx - 0.13}] [expr {$tap_y - 0.13}] [expr {$sx + 0.13}] [expr {$tap_y + 0.13}]
}
rect nwell -80.5 [expr {$yt - 5.7}] 80.5 [expr {$tap_y + 0.6}]

# ============================================================================
# Balancing pair
# ============================================================================
# Units of two 50/0.15 fingers about one source, A and B alternating, with
# n-tap columns at both ends and in the middle so that no finger is more
# than 15 um from a tap. Four bars cross the fingers: BRA, the source
# collector of A, that of B, and BRB. Each collector is metal2 under
# metal3, fed from below next to its current centroid. A Kelvin strap
# leaves each source collector beside the feed and runs up to the n-well
# and to the MIM source buses of its half, and one from each drain
# collector runs up to its drain buses. No strap carries bridge current.

set yb $plan(balance_y)
set pitch_b 1.7
set gap_tap 1.95

set bal_x {}
set x 0.0
set previous ""
foreach letter $pattern(balance) {
    if {$previous ne ""} {
        set step [expr {($letter eq "T" || $previous eq "T") ? $gap_tap : $pitch_b}]
        set x [expr {$x + $step}]
    }
    lappend bal_x $x
    set previous $letter
}
set shift [expr {-([lindex $bal_x 0] + [lindex $bal_x end]) / 2.0}]

set bal_bar(A)  [list [expr {$yb + 13}] [expr {$yb + 23}]]
set bal_bar(SA) [list [expr {$yb + 1}] [expr {$yb + 11}]]
set bal_bar(SB) [list [expr {$yb - 11}] [expr {$yb - 1}]]
set bal_bar(B)  [list [expr {$yb - 23}] [expr {$yb - 13}]]

# Gate buses: at the top GA is nearer, at the bottom GB. The nearer bus
# is on metal3 over a metal2 VBR shield, so the other half's stubs pass
# under the shield rather than under the bus; the farther bus is on metal2.
set gate_bus(top,A) [list [expr {$yb + 25.4}] [expr {$yb + 26.8}] m3]
set gate_bus(top,B) [list [expr {$yb + 28.7}] [expr {$yb + 29.7}] m2]
set gate_bus(bot,B) [list [expr {$yb - 26.8}] [expr {$yb - 25.4}] m3]
set gate_bus(bot,A) [list [expr {$yb - 29.7}] [expr {$yb - 28.7}] m2]
set shield(top) [list [expr {$yb + 24.5}] [expr {$yb + 28.0}]]
set shield(bot) [list [expr {$yb - 28.0}] [expr {$yb - 24.5}]]
set spine(A) {-43.62 -42.02}
set spine(B) {42.02 43.62}

# Feeds and Kelvin straps, metal4, left to right. The straps sit on the
# current centroids of A and B (x = -0.92 and 0.92), the feeds outside them.
set strap(feed_A) {-3.6 -2.0}
set strap(tap_A)  {-1.52 -0.32}
set strap(tap_B)  {0.32 1.52}
set strap(feed_B) {2.0 3.6}

# Drain Kelvin straps, 3.9 um outside the centroids because the feeds and
# source straps hold the metal4 nearer the axis
set drain_strap(A) {-5.6 -4.0}
set drain_strap(B) {4.0 5.6}

set units(A) {}
set units(B) {}
foreach letter $pattern(balance) x0 $bal_x {
    set x [expr {$x0 + $shift}]
    switch $letter {
        D {
            place $cell(balance_dummy) "XBALD[incr count(balD)]" $x $yb
            rect m1 [expr {$x - 0.335}] [expr {$yb + 24.9}] [expr {$x + 0.335}] [expr {$yb + 25.435}]
            rect m1 [expr {$x - 0.335}] [expr {$yb - 25.435}] [expr {$x + 0.335}] [expr {$yb - 24.9}]
            set side [expr {$x < 0 ? -1 : 1}]
            set tx [expr {$x + $side * 1.05}]
            rect m1 [expr {min($x, $tx) - 0.335}] [expr {$yb - 0.5}] [expr {max($x, $tx) + 0.335}] [expr {$yb + 0.5}]
            lappend bal_taps $tx
        }
        T {
            tap n [expr {$x - 0.085}] [expr {$yb - 24.5}] [expr {$x + 0.085}] [expr {$yb + 24.5}] 0
        }
        default {
            place $cell(balance) "XBAL$letter[incr count(bal$letter)]" $x $yb
            lappend units($letter) $x
            set source [expr {$letter eq "A" ? "SA" : "SB"}]
            stripe_via [expr {$x - 0.48}] 0 $bal_bar($letter)
            stripe_via $x 0 $bal_bar($source)
            stripe_via [expr {$x + 0.48}] 0 $bal_bar($letter)

            # gate stubs: right finger at the top, left finger at the bottom
            foreach end {top bot} offset {0.24 -0.24} {
                lassign $gate_bus($end,$letter) g1 g2 layer
                set gm [expr {($g1 + $g2) / 2.0}]
                set sx [expr {$x + $offset}]
                set pad [expr {$end eq "top" ? $yb + 25.2 : $yb - 25.2}]
                rect m1 [expr {$sx - 0.13}] [expr {min($pad, $gm)}] [expr {$sx + 0.13}] [expr {max($pad, $gm)}]
                if {$layer eq "m3"} {
                    stack 1 3 [expr {$sx - 0.18}] [expr {$gm - 0.18}] [expr {$sx + 0.18}] [expr {$gm + 0.18}]
                    lappend shield_gaps($end) $sx
                } else {
                    via via1 [expr {$sx - 0.13}] [expr {$gm - 0.13}] [expr {$sx + 0.13}] [expr {$gm + 0.13}]
                }
            }
        }
    }
}
set bal_edge [expr {[lindex $bal_x end] + $shift}]

# n-taps at both ends, metal1 tied up to the Kelvin straps. The top
# shield is tied at the left end only and the bottom one at the right end
# only, so that no metal joins the two Kelvin straps and neither carries
# bridge current.
foreach tx $bal_taps end {top bot} {
    tap n [expr {$tx - 0.085}] [expr {$yb - 24.5}] [expr {$tx + 0.085}] [expr {$yb + 24.5}]
    rect m1 [expr {$tx - 0.16}] [expr {$yb - 27.0}] [expr {$tx + 0.16}] [expr {$yb + 32.0}]
    lassign $shield($end) s1 s2
    set sm [expr {($s1 + $s2) / 2.0}]
    via via1 [expr {$tx - 0.13}] [expr {$sm - 0.13}] [expr {$tx + 0.13}] [expr {$sm + 0.13}]
    stack 1 4 [expr {$tx - 0.2}] [expr {$yb + 31.1}] [expr {$tx + 0.2}] [expr {$yb + 31.9}]
    if {$tx < 0} {
        rect m4 [expr {$tx - 0.25}] [expr {$yb + 31.0}] [lindex $strap(tap_A) 1] [expr {$yb + 32.0}]
    } else {
        rect m4 [lindex $strap(tap_B) 0] [expr {$yb + 31.0}] [expr {$tx + 0.25}] [expr {$yb + 32.0}]
    }
}
foreach end {top bot} letter {A B} {
    lassign $shield($end) s1 s2
    lassign $gate_bus($end,$letter) g1 g2
    set h1 [expr {($g1 + $g2) / 2.0 - 0.53}]
    set h2 [expr {($g1 + $g2) / 2.0 + 0.53}]
    set x1 [expr {[lindex $bal_taps 0] - 0.3}]
    set x2 [expr {[lindex $bal_taps end] + 0.3}]
    rect m2 $x1 $s1 $x2 $h1
    rect m2 $x1 $h2 $x2 $s2
    set x $x1
    foreach hole [lsort -real $shield_gaps($end)] {
        rect m2 $x $h1 [expr {$hole - 0.53}] $h2
        set x [expr {$hole + 0.53}]
    }
    rect m2 $x $h1 $x2 $h2
}

# The n-well reaches under the gate buses and the spines up to the apron,
# so that GA and GB see VBR below them rather than the substrate.
rect nwell [expr {[lindex $spine(A) 0] - 1.0}] [expr {[lindex $gate_bus(bot,A) 0] - 1.0}] \
    [expr {[lindex $spine(B) 1] + 1.0}] [expr {$plan(apron_y) - 0.5}]

# Bars: metal2 with metal3 on top, joined between the units of the other half
set bar_span [expr {$bal_edge - 1.0}]
foreach name {A SA SB B} {
    lassign $bal_bar($name) b1 b2
    set x1 [expr {-$bar_span}]
    set x2 $bar_span
    rect m2 $x1 $b1 $x2 $b2
    rect m3 $x1 $b1 $x2 $b2

    # drain exits, narrowed to metal2 alone where they pass under a spine
    if {$name in {A B}} {
        set sign [expr {$name eq "A" ? -1 : 1}]
        set bm [expr {($b1 + $b2) / 2.0}]
        foreach {xa xb layers} [list $bar_span 41.0 {m2 m3} 41.0 45.0 {m2} 45.0 $plan(edge) {m2 m3}] {
            set half [expr {$layers eq "m2" ? 1.0 : ($b2 - $b1) / 2.0}]
            foreach layer $layers {
                rect $layer [expr {min($sign * $xa, $sign * $xb)}] [expr {$bm - $half}] \
                    [expr {max($sign * $xa, $sign * $xb)}] [expr {$bm + $half}]
            }
        }
        foreach xv {46.0 48.0} {
            via via2 [expr {$sign * $xv - 0.5}] [expr {$b1 + 0.5}] [expr {$sign * $xv + 0.5}] [expr {$b2 - 0.5}]
        }
    }
    set other [expr {$name in {A SA} ? "B" : "A"}]
    foreach x $units($other) {
        set v1 [expr {$x - 0.5}]
        set v2 [expr {$x + 0.5}]
        set clear 1
        foreach s [array names strap] {
            lassign $strap($s) s1 s2
            if {$v2 > $s1 - 0.4 && $v1 < $s2 + 0.4} { set clear 0 }
        }
        if {$clear || $name in {A B}} {
            via via2 $v1 [expr {$b1 + 0.5}] $v2 [expr {$b2 - 0.5}]
        }
    }
}

# Gate buses, each run out to the stack on its own half's spine
foreach key [array names gate_bus] {
    lassign [split $key ,] end letter
    lassign $gate_bus($key) g1 g2 layer
    if {$letter eq "A"} {
        rect $layer [lindex $spine(A) 0] $g1 [expr {$bar_span + 1.0}] $g2
        set sx $spine(A)
    } else {
        rect $layer [expr {-$bar_span - 1.0}] $g1 [lindex $spine(B) 1] $g2
        set sx $spine(B)
    }
    set gm [expr {($g1 + $g2) / 2.0}]
    rect m2 [lindex $sx 0] [expr {$gm - 0.75}] [lindex $sx 1] [expr {$gm + 0.75}]
    stack 2 4 [expr {[lindex $sx 0] + 0.12}] [expr {$gm - 0.6}] [expr {[lindex $sx 1] - 0.12}] [expr {$gm + 0.6}]
}

# Feeds from the VBR trunk, Kelvin straps up to the MIM aprons
set trunk [list [expr {$plan(trunk_y) - 1.5}] [expr {$plan(trunk_y) + 1.5}]]
rect m4 -$plan(edge) [lindex $trunk 0] [lindex $strap(feed_B) 1] [lindex $trunk 1]
foreach {name bar_name} {feed_A SA feed_B SB} {
    lassign $bal_bar($bar_name) b1 b2
    lassign $strap($name) s1 s2
    rect m4 $s1 [lindex $trunk 0] $s2 $b2
    via via3 [expr {$s1 + 0.1}] [expr {$b1 + 0.5}] [expr {$s2 - 0.1}] [expr {$b2 - 0.5}]
}
set apron [list $plan(apron_y) [expr {$plan(apron_y) + 5.0}]]
foreach {name bar_name} {tap_A SA tap_B SB} {
    lassign $bal_bar($bar_name) b1 b2
    lassign $strap($name) s1 s2
    rect m4 $s1 $b1 $s2 [expr {[lindex $apron 1] - 1.0}]
    via via3 [expr {$s1 + 0.1}] [expr {$b1 + 0.5}] [expr {$s2 - 0.1}] [expr {$b2 - 0.5}]
    via via3 [expr {$s1 + 0.1}] [expr {[lindex $apron 0] + 0.5}] [expr {$s2 - 0.1}] [expr {[lindex $apron 1] - 1.5}]
}

# Drain Kelvin straps from BRA and BRB, hopping on metal5 over the n-tap
# ties to the source straps
foreach letter {A B} {
    lassign $bal_bar($letter) b1 b2
    lassign $drain_strap($letter) s1 s2
    set hop [expr {$yb + 31.0}]
    rect m4 $s1 $b1 $s2 [expr {$hop - 1.74}]
    via via3 [expr {$s1 + 0.1}] [expr {$b1 + 0.5}] [expr {$s2 - 0.1}] [expr {$b2 - 0.5}]
    via via4 [expr {$s1 + 0.12}] [expr {$hop - 3.1}] [expr {$s2 - 0.12}] [expr {$hop - 1.74}]
    rect m5 $s1 [expr {$hop - 3.22}] $s2 [expr {$hop + 2.78}]
    via via4 [expr {$s1 + 0.12}] [expr {$hop + 1.3}] [expr {$s2 - 0.12}] [expr {$hop + 2.66}]
    rect m4 $s1 [expr {$hop + 1.3}] $s2 [expr {[lindex $apron 1] - 1.3}]
}

# ============================================================================
# MIM array
# ============================================================================
# One array of both gates' units in a dummy ring, the left half unmirrored
# and the right half mirrored about the axis. Each row holds one gate. Its
# bottom plates drop on metal3 tabs and via2 to a source bus and a drain
# bus on metal2 in the gap on one side of the row, and its top plates leave
# on metal4 to a bar over the same buses. GA rows face the ring and GB rows
# face each other, so every bar lies over its own gate's buses. GA bars run
# out to a metal4 spine left of the ring and GB bars to one on the right.
# Metal1 trunks under the array join the buses to the Kelvin straps.
#
# The kit's bottom-plate contacts run the full height of each unit on
# metal4, so the bars stay in the gaps between rows. Rule capm.11 keeps a
# MIM 1.34 um from any metal3 but its own plate, which sets how far a tab
# may reach across a gap. Gaps between a GA and a GB row hold no bus, and
# a metal4 shield on VBR lies between the two gates' plates there.
#
# The dummy ring is one metal3 piece on each side of the axis, tied only to
# that side's source strap, so no metal joins the two source straps.

set mim_gap_x 1.2
set mim_gap(shield) 2.4
set mim_gap(single) 3.2
set mim_gap(double) 4.2
set rows [llength $pattern(mim)]
set cols [llength [lindex $pattern(mim) 0]]
set half_cols [expr {$cols / 2}]

proc mim_size {row col} {
    set w [expr {($col == 0 || $col == $::cols - 1) ? $::mim_d : $::mim_w}]
    set l [expr {($row == 0 || $row == $::rows - 1) ? $::mim_d : $::mim_l}]
    return [list $w $l]
}

# Gate of each row and the gap its buses and bar use; gap k lies above row k
for {set row 0} {$row < $rows} {incr row} {
    set gate($row) ""
    foreach token [lindex $pattern(mim) $row] {
        if {$token ne "D"} { set gate($row) [string index $token 0] }
    }
}
for {set gap 0} {$gap < $rows - 1} {incr gap} { set gap_rows($gap) {} }
for {set row 1} {$row < $rows - 1} {incr row} {
    set below [expr {$row - 1}]
    set face($row) [expr {$gate($below) in [list "" $gate($row)] ? $below : $row}]
    lappend gap_rows($face($row)) $row
}

# Column centres and metal3 edges from the axis outward
set x [expr {-$mim_gap_x / 2.0}]
for {set col [expr {$half_cols - 1}]} {$col >= 0} {incr col -1} {
    set w [lindex [mim_size 1 $col] 0]
    set center [expr {$x - ($w / 2.0 + 0.93)}]
    set mirror_col [expr {$cols - 1 - $col}]
    set mim_x($col) $center
    set mim_x($mirror_col) [expr {-$center}]
    set col_edge($col) [list [expr {$center - $w / 2.0 - 0.93}] $x]
    set col_edge($mirror_col) [list [expr {-$x}] [expr {-$center + $w / 2.0 + 0.93}]]
    set x [expr {$center - ($w / 2.0 + 0.93) - $mim_gap_x}]
}
set mim_left  [lindex $col_edge(0) 0]
set mim_right [lindex $col_edge([expr {$cols - 1}]) 1]
set inner_left  [lindex $col_edge(0) 1]
set inner_right [lindex $col_edge([expr {$cols - 1}]) 0]

# Row centres and metal3 edges from the apron upward
set y [lindex $apron 1]
for {set row 0} {$row < $rows} {incr row} {
    set l [lindex [mim_size $row 1] 1]
    set mim_y($row) [expr {$y + $l / 2.0 + 0.2}]
    set row_edge($row) [list $y [expr {$y + $l + 0.4}]]
    if {$row < $rows - 1} {
        set kind [lindex {shield single double} [llength $gap_rows($row)]]
        set y [expr {$y + $l + 0.4 + $mim_gap($kind)}]
    }
}

# Bus band of each gap: source and drain buses, 0.8 um each, and the bar
# above them. A tab from the far row must stop 1.14 um short of the near one.
for {set gap 0} {$gap < $rows - 1} {incr gap} {
    set low  [lindex $row_edge($gap) 1]
    set high [lindex $row_edge([expr {$gap + 1}]) 0]
    set served $gap_rows($gap)
    switch [llength $served] {
        0 { continue }
        1 {
            if {$face([lindex $served 0]) == [lindex $served 0]} {
                set band [expr {$low + 0.15}]
                set order {S D}
            } else {
                set band [expr {$high - 1.95}]
                set order {D S}
            }
        }
        2 {
            set band [expr {$low + 1.2}]
            set order {D S}
        }
    }
    set mim_bus($gap,[lindex $order 0]) [list $band [expr {$band + 0.8}]]
    set mim_bus($gap,[lindex $order 1]) [list [expr {$band + 1.0}] [expr {$band + 1.8}]]
    set gap_bar($gap) [list [expr {$band + 0.2}] [expr {$band + 1.6}]]
    set gap_gate($gap) $gate([lindex $served 0])
}

# Trunks under the array, below the Kelvin straps
set mim_trunk(A,S) [list [expr {[lindex $strap(tap_A) 0] + 0.1}] [expr {[lindex $strap(tap_A) 1] - 0.1}]]
set mim_trunk(B,S) [list [expr {[lindex $strap(tap_B) 0] + 0.1}] [expr {[lindex $strap(tap_B) 1] - 0.1}]]
set mim_trunk(A,D) [list [expr {[lindex $drain_strap(A) 0] + 0.3}] [expr {[lindex $drain_strap(A) 1] - 0.3}]]
set mim_trunk(B,D) [list [expr {[lindex $drain_strap(B) 0] + 0.3}] [expr {[lindex $drain_strap(B) 1] - 0.3}]]

# Spines outside the ring
set mim_spine(A) [list [expr {$mim_left - 3.0}] [expr {$mim_left - 1.4}]]
set mim_spine(B) [list [expr {$mim_right + 1.4}] [expr {$mim_right + 3.0}]]

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

for {set row 0} {$row < $rows} {incr row} {
    lassign $row_edge($row) e1 e2
    for {set col 0} {$col < $cols} {incr col} {
        set token [lindex $pattern(mim) $row $col]
        lassign [mim_size $row $col] w l
        set kind [expr {$w == $mim_w ? ($l == $mim_l ? "mim" : "mim_end") : ($l == $mim_l ? "mim_side" : "mim_corner")}]
        set mirror [expr {$col >= $half_cols}]
        set sign [expr {$mirror ? -1 : 1}]
        set x $mim_x($col)
        set y $mim_y($row)
        place $cell($kind) "XMIM_${row}_$col" $x $y [expr {$mirror ? "h" : "0"}]
        set plate [expr {$x - $sign * 0.73}]
        if {$token eq "D"} {
            set x1 [expr {$x + $sign * ($w / 2.0 - 1.0)}]
            set x2 [expr {$x + $sign * ($w / 2.0 + 0.6)}]
            rect m4 [expr {min($x1, $x2)}] [expr {$y - 1.5}] [expr {max($x1, $x2)}] [expr {$y + 1.5}]
            continue
        }

        set net [string toupper [string index $token 1]]
        set gap $face($row)
        lassign $gap_bar($gap) g1 g2
        lassign $mim_bus($gap,$net) u1 u2
        set um [expr {($u1 + $u2) / 2.0}]

        # top plate to the bar, bottom plate to its bus
        if {$gap == $row} {
            set edge [expr {$y + $l / 2.0}]
            rect m4 [expr {$plate - 1.0}] [expr {$edge - 0.4}] [expr {$plate + 1.0}] $g2
            set tx [expr {$x - 6.0}]
            rect m3 [expr {$tx - 1.0}] [expr {$e2 - 0.5}] [expr {$tx + 1.0}] $u2
        } else {
            set edge [expr {$y - $l / 2.0}]
            rect m4 [expr {$plate - 1.0}] $g1 [expr {$plate + 1.0}] [expr {$edge + 0.4}]
            set tx [expr {$x + 6.0}]
            rect m3 [expr {$tx - 1.0}] $u1 [expr {$tx + 1.0}] [expr {$e1 + 0.5}]
        }
        via via2 [expr {$tx - 0.8}] [expr {$um - 0.2}] [expr {$tx + 0.8}] [expr {$um + 0.2}]
        lappend plates($gap) $plate
    }
}

# ----------------------------------------------------------------------------
# Dummy ring
# ----------------------------------------------------------------------------
# Metal3 joins the ring's units across the gaps, one piece each side of the
# axis, with an apron down to the source strap of that side.

foreach col [list 0 [expr {$cols - 1}]] {
    lassign $col_edge($col) x1 x2
    for {set gap 0} {$gap < $rows - 1} {incr gap} {
        rect m3 $x1 [expr {[lindex $row_edge($gap) 1] - 0.5}] $x2 [expr {[lindex $row_edge([expr {$gap + 1}]) 0] + 0.5}]
    }
}
foreach row [list 0 [expr {$rows - 1}]] {
    lassign $row_edge($row) y1 y2
    for {set col 0} {$col < $cols - 1} {incr col} {
        if {$col == $half_cols - 1} { continue }
        set next [expr {$col + 1}]
        rect m3 [expr {[lindex $col_edge($col) 1] - 0.5}] $y1 [expr {[lindex $col_edge($next) 0] + 0.5}] $y2
    }
}
rect m3 -2.0 [lindex $apron 0] -0.2 [expr {[lindex $apron 1] + 0.5}]
rect m3 0.2 [lindex $apron 0] 2.0 [expr {[lindex $apron 1] + 0.5}]

# Wings under the spines and the runs below the array
set wing_bottom [expr {[lindex $apron 0] - 2.5}]
set wing_top    [lindex $row_edge([expr {$rows - 1}]) 1]
set row0_top    [expr {[lindex $row_edge(0) 0] + 0.5}]
rect m3 [expr {$mim_left - 6.0}] $wing_bottom [expr {$mim_left + 0.5}] $wing_top
rect m3 [expr {$mim_left - 6.0}] $wing_bottom [expr {[lindex $spine(A) 1] + 1.0}] $row0_top
rect m3 [expr {$mim_right - 0.5}] $wing_bottom [expr {$mim_right + 6.0}] $wing_top
rect m3 [expr {[lindex $spine(B) 0] - 1.0}] $wing_bottom [expr {$mim_right + 6.0}] $row0_top

# ----------------------------------------------------------------------------
# Buses, bars and shields
# ----------------------------------------------------------------------------

for {set gap 0} {$gap < $rows - 1} {incr gap} {
    set low  [lindex $row_edge($gap) 1]
    set high [lindex $row_edge([expr {$gap + 1}]) 0]
    if {[llength $gap_rows($gap)] == 0} {
        # shield, tied to the ring on the side of the lower row's gate
        set s1 [expr {$low + 0.5}]
        set s2 [expr {$high - 0.5}]
        if {$gate($gap) eq "A"} {
            set tie [expr {($mim_left + $inner_left) / 2.0}]
            rect m4 [expr {$tie - 2.5}] $s1 $inner_right $s2
        } else {
            set tie [expr {($mim_right + $inner_right) / 2.0}]
            rect m4 $inner_left $s1 [expr {$tie + 2.5}] $s2
        }
        via via3 [expr {$tie - 2.0}] [expr {$s1 + 0.2}] [expr {$tie + 2.0}] [expr {$s2 - 0.2}]
        continue
    }

    # The buses' outer edges run under the plates on either side, so that
    # no bare substrate is left under the bar and the tabs.
    set letter $gap_gate($gap)
    set lower [expr {[lindex $mim_bus($gap,S) 0] < [lindex $mim_bus($gap,D) 0] ? "S" : "D"}]
    foreach net {S D} {
        lassign $mim_bus($gap,$net) u1 u2
        if {$net eq $lower} {
            rect m2 $inner_left [expr {$low - 0.3}] $inner_right $u2
        } else {
            rect m2 $inner_left $u1 $inner_right [expr {$high + 0.3}]
        }
        lassign $mim_trunk($letter,$net) t1 t2
        via via1 $t1 [expr {$u1 + 0.2}] $t2 [expr {$u2 - 0.2}]
        set trunk_top($letter,$net) $u2
    }

    lassign $gap_bar($gap) g1 g2
    set xs [lsort -real $plates($gap)]
    if {$letter eq "A"} {
        rect m4 [lindex $mim_spine(A) 0] $g1 [expr {[lindex $xs end] + 1.0}] $g2
    } else {
        rect m4 [expr {[lindex $xs 0] - 1.0}] $g1 [lindex $mim_spine(B) 1] $g2
    }
    set spine_top($letter) $g2
}

# ----------------------------------------------------------------------------
# Floors
# ----------------------------------------------------------------------------
# Metal2 under the gaps between a row's plates, run out from the row's
# nearer bus, and under the shield gaps, so that the top plates' fringes
# land on the plates' own nets or VBR. A shield gap's floor joins the
# strips of the row below it and the strips of the row above stop short.

for {set gap 0} {$gap < $rows - 1} {incr gap} {
    if {[llength $gap_rows($gap)] > 0} { continue }
    set low  [lindex $row_edge($gap) 1]
    set high [lindex $row_edge([expr {$gap + 1}]) 0]
    rect m2 $inner_left [expr {$low - 0.3}] $inner_right [expr {$high + 0.3}]
}

for {set row 1} {$row < $rows - 1} {incr row} {
    lassign $row_edge($row) e1 e2
    set gap $face($row)
    set lower [expr {[lindex $mim_bus($gap,S) 0] < [lindex $mim_bus($gap,D) 0] ? "S" : "D"}]
    set upper [expr {$lower eq "S" ? "D" : "S"}]
    if {$gap == $row} {
        lassign $mim_bus($gap,$lower) u1 u2
        set y1 [expr {$e1 + 0.5}]
        set y2 [expr {($u1 + $u2) / 2.0}]
    } else {
        lassign $mim_bus($gap,$upper) u1 u2
        set y1 [expr {($u1 + $u2) / 2.0}]
        set y2 [expr {[llength $gap_rows($row)] == 0 ? $e2 + 0.3 : $e2 - 0.5}]
    }
    for {set col 0} {$col < $cols - 1} {incr col} {
        set xg [expr {([lindex $col_edge($col) 1] + [lindex $col_edge([expr {$col + 1}]) 0]) / 2.0}]
        rect m2 [expr {$xg - 1.0}] $y1 [expr {$xg + 1.0}] $y2
    }
}

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------
# Each strap lands on a metal3 pad below the array, the source straps on
# the ring's aprons, and drops to its trunk there.

set pad [list [expr {[lindex $apron 0] + 0.5}] [expr {[lindex $apron 0] + 1.5}]]
foreach letter {A B} {
    lassign $drain_strap($letter) s1 s2
    rect m3 $s1 [lindex $apron 0] $s2 [expr {[lindex $apron 1] - 1.3}]
    via via3 [expr {$s1 + 0.1}] [expr {[lindex $pad 1] + 0.6}] [expr {$s2 - 0.1}] [expr {[lindex $apron 1] - 1.7}]
    foreach net {S D} {
        lassign $mim_trunk($letter,$net) t1 t2
        stack 1 3 $t1 [lindex $pad 0] $t2 [lindex $pad 1]
        rect m1 [expr {$t1 - 0.05}] [lindex $pad 0] [expr {$t2 + 0.05}] [expr {$trunk_top($letter,$net) - 0.1}]
    }
}

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------
# From the top gate-bus stacks on metal4 out below the array to the
# spines, over metal3 of the ring all the way. Magic sends part of the
# fringe of every metal4 edge to the substrate, whatever lies below, unless
# another metal4 edge faces it within 8 um, so VBR guards run alongside.

set run [list [expr {[lindex $apron 0] + 0.5}] [expr {[lindex $apron 0] + 2.1}]]
foreach letter {A B} {
    lassign $spine($letter) s1 s2
    lassign $mim_spine($letter) o1 o2
    lassign $gate_bus(bot,$letter) g1 g2
    lassign $bal_bar($letter) b1 b2
    set sm [expr {($s1 + $s2) / 2.0}]
    rect m4 $s1 [expr {($g1 + $g2) / 2.0 - 0.8}] $s2 [expr {$b1 - 1.0}]
    rect m4 [expr {$sm - 0.25}] [expr {$b1 - 1.0}] [expr {$sm + 0.25}] [expr {$b2 + 1.0}]
    rect m4 $s1 [expr {$b2 + 1.0}] $s2 [lindex $run 1]
    rect m4 [expr {min($s1, $o1)}] [lindex $run 0] [expr {max($s2, $o2)}] [lindex $run 1]
    rect m4 $o1 [lindex $run 0] $o2 $spine_top($letter)

    # guards on the wing, outside the spine and below the run
    set r1 [expr {[lindex $run 0] - 2.6}]
    set r2 [expr {[lindex $run 0] - 1.0}]
    set top [expr {$spine_top($letter) + 2.6}]
    if {$letter eq "A"} {
        set outer [list [expr {$o1 - 2.6}] [expr {$o1 - 1.0}]]
        rect m4 [lindex $outer 0] $r1 [expr {$s1 - 1.0}] $r2
    } else {
        set outer [list [expr {$o2 + 1.0}] [expr {$o2 + 2.6}]]
        rect m4 [expr {$s2 + 1.0}] $r1 [lindex $outer 1] $r2
    }
    lassign $outer x1 x2
    rect m4 $x1 $r1 $x2 $top
    foreach y [list $r1 [expr {$top - 1.6}]] {
        via via3 [expr {$x1 + 0.1}] [expr {$y + 0.1}] [expr {$x2 - 0.1}] [expr {$y + 1.5}]
    }
}

# The pair's n-well reaches on under the whole array. The top plates'
# fringes through the gaps between plates then land on VBR rather than
# on the substrate.
rect nwell [expr {[lindex $mim_spine(A) 0] - 6.0}] [expr {[lindex $run 0] - 6.0}] \
    [expr {[lindex $mim_spine(B) 1] + 6.0}] [expr {[lindex $row_edge([expr {$rows - 1}]) 1] + 6.0}]

# ============================================================================
# Connections between blocks
# ============================================================================

# Outputs: risers down to a metal4 run above the loads, metal3 down to the
# top end of each half's first strip
set out_run {55.0 56.5}
foreach {net letter} {OUTN A OUTP B} {
    lassign $riser($net) r1 r2
    set top [expr {[lindex $row_y 0] + [lindex $bar($letter) 1]}]
    rect m4 $r1 [lindex $out_run 0] $r2 $top
    set sx $load_out($letter)
    rect m4 [expr {min($r1, $sx - 0.6)}] [lindex $out_run 0] [expr {max($r2, $sx + 0.6)}] [lindex $out_run 1]
    set mid [expr {([lindex $pad_top 0] + [lindex $pad_top 1]) / 2.0}]
    via via1 [expr {$sx - 0.5}] [expr {$mid - 0.5}] [expr {$sx + 0.5}] [expr {$mid + 0.5}]
    via via2 [expr {$sx - 0.5}] [expr {$mid - 0.5}] [expr {$sx + 0.5}] [expr {$mid + 0.5}]
    rect m3 [expr {$sx - 0.6}] [expr {$mid - 0.6}] [expr {$sx + 0.6}] [lindex $out_run 1]
    via via3 [expr {$sx - 0.5}] [expr {[lindex $out_run 0] + 0.1}] [expr {$sx + 0.5}] [expr {[lindex $out_run 1] - 0.1}]
}

# Tail risers from the tail halves up to the upper row
foreach side {tail_left tail_right} {
    lassign $riser($side) r1 r2
    rect m4 $r1 [lindex $tail_bar(drain) 0] $r2 [expr {[lindex $row_y 0] + [lindex $bar(tail) 1]}]
}

# Well riser from the VDD source bar up to the upper row
lassign $riser(well) r1 r2
lassign $tail_bar(VDD) b1 b2
stack 2 4 $r1 $b1 $r2 $b2
rect m4 $r1 $b1 $r2 [expr {[lindex $row_y 0] + [lindex $bar(well) 1]}]

# VSS: the loads' guard ring up to the input pair's ring
foreach sx {-29.9 29.9} {
    rect m1 [expr {$sx - 0.15}] [expr {$ring_top + 0.05}] [expr {$sx + 0.15}] $vss_bottom
}

# ============================================================================
# Ports
# ============================================================================
# Labelled in the order of the huab_core subcircuit.

set e $plan(edge)
lassign $tail_bar(VDD) b1 b2
port_label VDD  1 m2 -110.0 $b1 -108.0 $b2
port_label VBR  2 m4 -$e [lindex $trunk 0] [expr {-$e + 2.0}] [lindex $trunk 1]
port_label VSS  3 m1 [expr {$vss_left - 0.115}] [expr {$yc - 5.0}] [expr {$vss_left + 0.115}] [expr {$yc + 5.0}]
port_label INP  4 m3 -$e [lindex $bus(INP) 0] [expr {-$e + 2.0}] [lindex $bus(INP) 1]
port_label INN  5 m3 [expr {$e - 2.0}] [lindex $bus(INN) 0] $e [lindex $bus(INN) 1]
port_label BRA  6 m3 -$e [lindex $bal_bar(A) 0] [expr {-$e + 2.0}] [lindex $bal_bar(A) 1]
port_label BRB  7 m3 [expr {$e - 2.0}] [lindex $bal_bar(B) 0] $e [lindex $bal_bar(B) 1]
port_label GA   8 m4 [lindex $spine(A) 0] [expr {$yb - 10.0}] [lindex $spine(A) 1] [expr {$yb - 8.0}]
port_label GB   9 m4 [lindex $spine(B) 0] [expr {$yb - 10.0}] [lindex $spine(B) 1] [expr {$yb - 8.0}]
port_label OUTP 10 m4 [lindex $riser(OUTP) 0] 60.0 [lindex $riser(OUTP) 1] 62.0
port_label OUTN 11 m4 [lindex $riser(OUTN) 0] 60.0 [lindex $riser(OUTN) 1] 62.0
port_label IBN  12 m1 -2.345 0.0 -1.945 0.5

# ============================================================================
# Write
# ============================================================================

select top cell
cellname delete (UNNAMED)
save huab_core
writeall force
gds write huab_core

} message]} {
    tcl_puts stderr "huab_core: $message"
    exit 1
}
quit -noprompt
