# ==============================================================================
# fold.tcl    Magic drawing of the fold
# ==============================================================================

set cell_name fold
source [file join [file dirname [file normalize [info script]]] cell.tcl]
