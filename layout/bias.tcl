# ==============================================================================
# bias.tcl    Magic drawing of the bias
# ==============================================================================

set cell_name bias
source [file join [file dirname [file normalize [info script]]] cell.tcl]
