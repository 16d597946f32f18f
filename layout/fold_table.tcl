# ==============================================================================
# fold_table.tcl    Floorplan and nets of the fold
# ==============================================================================

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Rows run from the bottom up, and each row holds well groups from left to
# right. A group is a list of blocks:
#   line DEVICE ...                         units in the order given
#   centroid DUMMIES SPLIT DEVICE ...       common-centroid, interleaved by unit
# DUMMIES are copies of the first device at each end, with every terminal on
# the group's body net.
#
# The common-gate devices stand beside their arrays on the side of the core.
set floorplan {
    n_fold {
        { {line Mdecouple_vfn} {centroid 1 1 Msink} {line Mcommon_n} }
    }
    p_fold {
        { {line Mdecouple_vfp} {centroid 1 1 Msource} {line Mcommon_p} }
    }
}

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# Ports in the order of the schematic's subcircuit
set ports {VDD VSS VBN VBP VFN VFP FN FP MN MP}

# The blocks stand in one row, bias, servo, fold, core, z_gain and
# out_buffer from left to right, so the bias lines enter on the left and the
# folded nodes leave on the right towards the core.
set port_sides {
    VDD left   VSS left   VBN left   VBP left   VFN left   VFP left
    FN  right  FP  right  MN  right  MP  right
}

set supply_net VDD
set ground_net VSS

set named_nets {}

# Tracks of these nets sit next to the devices, so their straps stay short
set short_nets {FN FP MN MP}

set outside_nets {}
