# ==============================================================================
# servo.tcl    Magic drawing of the servo
# ==============================================================================

set cell_name servo
source [file join [file dirname [file normalize [info script]]] cell.tcl]
