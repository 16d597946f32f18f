# ==============================================================================
# out_buffer.tcl    Magic drawing of the output buffer
# ==============================================================================

set cell_name out_buffer
source [file join [file dirname [file normalize [info script]]] cell.tcl]
