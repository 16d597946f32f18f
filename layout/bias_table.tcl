# ==============================================================================
# bias_table.tcl    Floorplan and nets of the bias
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
# Both unit mirrors set folding and follower currents, so each is drawn as one
# common-centroid array holding every unit on its gate line in this block.
# The single units sit in the middle of their arrays.
set floorplan {
    n_mirror {
        { {centroid 1 1 Mdiode_n Mmirror_n Msink_vfp Msink_vcp} {line Mpass} }
    }
    levels {
        { {line Mclamp_n Mreplica_vfn Mtriode_vfn Mdiode_vcn Mstart_vfn} }
        { {line Mcas_diode_p Mreplica_vfp Mtriode_vfp Mreplica_vcp Mtriode_vcp} }
    }
    p_mirror {
        { {centroid 1 1 Mdiode_p Msource_vcn Msource_vfn} }
    }
}

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# Ports in the order of the schematic's subcircuit
set ports {VDD VSS IREF VBN VBP VCN VCP VFN VFP}

# The blocks stand in one row, bias, servo, fold, core, z_gain and
# out_buffer from left to right, so IREF and the supplies enter on the left
# and the bias lines leave on the right.
set port_sides {
    VDD left   VSS left   IREF left
    VBN right  VBP right  VCN  right  VCP right  VFN right  VFP right
}

set supply_net VDD
set ground_net VSS

set named_nets {}

# Tracks of these nets sit next to the devices, so their straps stay short
set short_nets {IREF VBN MIRROR_N DIODE_P VBP}

set outside_nets {}
