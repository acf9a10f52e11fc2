# ============================================================================
# straps.tcl: resistance extraction of the drawn core
# ============================================================================
# Run from a folder that holds a copy of the core's .mag files:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc straps.tcl
# It writes huab_core_flat.spice with the resistor networks of every net.

set ports {VBR BRA BRB GA GB}

# Magic's script loader prints a Tcl error and exits with status 0, so the
# whole flow runs under catch and ends Magic with status 1 on any error.
if {[catch {

foreach name {huab_core.mag} {
    if {![file exists $name]} { error "no $name in [pwd]" }
}
file delete -force {*}[glob -nocomplain *.ext *.sim *.nodes *.al *.spice]

# Flat copy
load huab_core
select top cell
flatten huab_core_flat
load huab_core_flat
select top cell

# Extraction with resistance
# The network is kept unsimplified, because simplification merges the
# sub-ohm strap segments that are to be measured.
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist simplify off
extresist all
ext2spice lvs
ext2spice cthresh infinite
ext2spice extresist on
ext2spice -o huab_core_flat.spice

# Checks of the result
foreach name {huab_core_flat.ext huab_core_flat.res.ext huab_core_flat.spice} {
    if {![file exists $name] || [file size $name] == 0} { error "magic wrote no $name" }
}
set channel [open huab_core_flat.spice r]
set text [read $channel]
close $channel
foreach port $ports {
    if {![regexp -line "^R\\S* $port\[. \]" $text] && ![regexp -line "^R\\S* \\S+ $port\[. \]" $text]} {
        error "no resistor on $port in huab_core_flat.spice"
    }
}

} message]} {
    puts stderr "straps: $message"
    exit 1
}
quit -noprompt
