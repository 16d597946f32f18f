# ==============================================================================
# z_gain.tcl    Magic drawing of the Z gain stage
# ==============================================================================

set cell_name z_gain
source [file join [file dirname [file normalize [info script]]] cell.tcl]
