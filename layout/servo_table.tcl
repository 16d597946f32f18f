# ==============================================================================
# servo_table.tcl    Floorplan and nets of the servo
# ==============================================================================

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Rows run from the bottom up, and each row holds well groups from left to
# right. A group is a list of blocks:
#   line DEVICE ...                         units in the order given
#   centroid DUMMIES SPLIT DEVICE ...       common-centroid, interleaved by unit
#   array COLUMNS DEVICE                    capacitor units in one grid
# Each pair has one finger a side, so it stands between dummies with no
# interleave.
# The boost path and its timer have groups of their own. The input pair keeps the right end of its row, beside the X
# port, because wiring on X lowers the least Re(Z_X). The boost tail stands
# among the share sinks, so that the 5/9 share follows the tail.
set floorplan {
    boost_sinks {
        { {line Mshare_sink_1 Mboost_tail_1 Mshare_sink_2 Mshare_sink_3 Mboost_tail_2 Mshare_sink_4
                Mshare_sink_5 Mboost_tail_3 Mshare_sink_6 Mboost_tail_4 Mshare_sink_7 Mshare_sink_8
                Mboost_tail_5 Mshare_sink_9} }
    }
    tail_mirror {
        { {centroid 0 1 Mdiode Mtail_1 Mtail_2 Mtail_3} }
        { {centroid 1 1 Mboost_x Mboost_y} }
        { {line Mdown_diode Mdown Mfilter} }
        { {line Mboost_switch Mtimer_1 Mtimer_2 Mtimer_3} }
    }
    inputs {
        { {line Msource_1 Msource_2 Msource_3 Msource_4 Msource_5 Msource_6 Msource_7 Msource_8} }
        { {line Mcatch_x Mpush Mcatch_y} }
        { {centroid 1 1 Min_x Min_y} }
    }
    loads {
        { {line Mwell} {centroid 0 1 Mload_diode Mload_out} {line Mup} }
        { {centroid 0 1 Mshare_x Mshare Mshare_y} }
    }
    capacitor {
        { {array 4 Cint} }
        { {line Ctimer} }
    }
}

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# Ports in the order of the schematic's subcircuit
set ports {VDD VSS X Y YS VBN VBP}

# The servo stands between the bias and the fold, and X and YS run past the
# fold to the core, so they leave on the right.
set port_sides {
    VDD left  VSS left  X right  Y left  YS right  VBN left  VBP left
}

set supply_net VDD
set ground_net VSS

# Well of the pfets with a drain on YS, labelled so that extraction keeps it
set named_nets {NW}

# Tracks of these nets sit next to the devices, so their straps stay short
set short_nets {X YS XB MIRROR TAIL}

set outside_nets {}
