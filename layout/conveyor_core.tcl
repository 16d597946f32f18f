# ==============================================================================
# conveyor_core.tcl    Magic drawing of the conveyor core
# ==============================================================================

set cell_name conveyor_core
source [file join [file dirname [file normalize [info script]]] cell.tcl]
