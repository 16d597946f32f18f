# ==============================================================================
# z_gain.tcl    Magic drawing of the Z gain stage
# ==============================================================================

# Magic carries on after an error in a script and then exits with status 0,
# so the drawing is sourced again under catch and a failure exits with 1.
if {![info exists drawing]} {
    set drawing 1
    if {[catch {source [info script]}]} {
        puts stderr $::errorInfo
        exit 1
    }
    quit -noprompt
}

set cell_name z_gain
set here [file dirname [file normalize [info script]]]
set out_dir [file join [file dirname $here] build layout]

# Sizes come from the schematic through scripts/layout_table.py.
source [file join $out_dir ${cell_name}_devices.tcl]
source [file join $here ${cell_name}_table.tcl]
source [file join $here cell.tcl]
