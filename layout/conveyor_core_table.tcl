# ==============================================================================
# conveyor_core_table.tcl    Floorplan and nets of the conveyor core
# ==============================================================================

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Rows run from the bottom up, and each row holds well groups from left to
# right. A group is a list of blocks:
#   line DEVICE ...                         units in the order given
#   centroid DUMMIES SPLIT DEVICE ...       common-centroid, interleaved by unit
# SPLIT cuts every unit into that many fingered blocks. DUMMIES are copies of
# the first device at each end, with every terminal on the group's body net.
# The followers are split into single fingers with the source on the left, so
# that Magic extracts every finger with the gate line as its source. The
# mirror loop bench finds a follower by that order.
set floorplan {
    n_bias {
        { {line Clead_n Rlead_n Mdecouple_vcn Mfeed_gbp Mdiode_dp1} {centroid 0 1 Mbias_a Mdiode_gan} }
    }
    n_mirror {
        { {line Mcas_n_in Mcas_n_z} {centroid 1 1 Mn_in Mn_z Mn_fb} }
    }
    n_loop {
        { {centroid 0 2 Mn1 Mn1c} }
        { {centroid 0 2 Mn2 Mn2c} }
        { {centroid 0 3 Mfollow_n} }
        { {line Mbias_gn} }
    }
    p_loop {
        { {centroid 0 2 Mp1 Mp1c} }
        { {centroid 0 2 Mp2 Mp2c} }
    }
    p_mirror {
        { {line Mcas_p_in Mcas_p_z} {centroid 1 1 Mp_in Mp_z Mp_fb} }
    }
    p_bias {
        { {line Clead_p Rlead_p} }
        { {centroid 0 2 Mfollow_p} }
        { {line Mdecouple_vcp Mfeed_gan Mdiode_dn1} {centroid 0 1 Mbias_b Mdiode_gbp} }
        { {line Msink_gp} }
    }
}

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# Ports in the order of the schematic's subcircuit
set ports {VDD VSS X YS VBN VBP VCN VCP FN FP MN MP Z}

# Every other block stands to the left of the core. Z leaves on the left
# too, where its trunk runs, because a port on the right would carry Z along
# a whole channel beside DNI and A.
set port_sides {
    VDD left  VSS left  X  left  YS left  VBN left  VBP left  VCN left
    VCP left  FN  left  FP left  MN left  MP  left  Z   left
}

set supply_net VDD
set ground_net VSS

# Gate lines of the mirrors, labelled so that extraction keeps their names
set named_nets {GN GP}

# Tracks of these nets sit next to the devices, so their straps stay short
set short_nets {A B X MN MP GN GP Z}

# Trunks of these nets pass beside the wells, never over them, and keep
# outside_gap (um) from them. Z swings over most of the supply, and 1.5 fF from
# its trunk into YS, A, B and the loop devices took R_X at ff_hot from 103 to
# 88 Ohm. At 0.2 fF into YS, which X follows, Z still moved R_X by 35 Ohm at
# ss, 1.89 V, 85 C, so the trunk keeps 5 um from the wells.
set outside_nets {Z}
set outside_gap  5.0

# Tracks of these nets keep a free slot on each side, away from MN, MP, DNI
# and DPI, which feed the mirror loops.
set spaced_nets {Z}
