# ==============================================================================
# conveyor_core_table.tcl    Devices and floorplan of the conveyor core
# ==============================================================================

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Width is per finger in um. Every unit is drawn as its own device with all of
# its fingers. A resistor or capacitor takes its two ends as d and s, and a
# capacitor lists its top plate as d.
#   name           type              w     l     nf   units  d       g    s    b
set devices {
    Mn1            nfet_01v8_lvt     10    0.5   14   1      N1M     YS   A    A
    Mn1c           nfet_01v8_lvt     10    0.5   14   1      DN1     YS   N1M  A
    Mp1            pfet_01v8_lvt     10    0.5   20   1      P1M     YS   B    B
    Mp1c           pfet_01v8_lvt     10    0.35  20   1      DP1     YS   P1M  B
    Mn2            nfet_01v8_lvt     10    0.5   13   1      N2M     B    X    X
    Mn2c           nfet_01v8_lvt     10    0.5   13   1      FN      B    N2M  X
    Mp2            pfet_01v8_lvt     10    0.5   18   1      P2M     A    X    X
    Mp2c           pfet_01v8_lvt     10    0.35  18   1      FP      A    P2M  X
    Mdiode_dn1     pfet_01v8_lvt     2     0.5   1    1      DN1     DN1  VDD  VDD
    Mdiode_dp1     nfet_01v8         2     0.5   1    1      DP1     DP1  VSS  VSS
    Mfeed_gan      pfet_01v8         4     4     1    1      GAN     VBP  VDD  VDD
    Mdiode_gan     nfet_01v8         16    8     1    1      GAN     GAN  VSS  VSS
    Mbias_a        nfet_01v8         16    8     1    10     A       GAN  VSS  VSS
    Mfeed_gbp      nfet_01v8         4     8     1    1      GBP     VBN  VSS  VSS
    Mdiode_gbp     pfet_01v8         16    4     1    1      GBP     GBP  VDD  VDD
    Mbias_b        pfet_01v8         16    4     1    10     B       GBP  VDD  VDD
    Mn_in          nfet_01v8         1     2     1    20     DNI     GN   VSS  VSS
    Mn_z           nfet_01v8         1     2     1    20     DNZ     GN   VSS  VSS
    Mn_fb          nfet_01v8         1     2     1    19     A       GN   VSS  VSS
    Mcas_n_in      nfet_01v8         2     0.5   1    1      MN      VCN  DNI  VSS
    Mcas_n_z       nfet_01v8         2     0.5   1    1      Z       VCN  DNZ  VSS
    Mfollow_n      nfet_01v8_lvt     10    0.25  3    1      VDD     MN   GN   GN
    Mbias_gn       nfet_01v8         4     8     1    6      GN      VBN  VSS  VSS
    Rlead_n        res_high_po_0p35  0.35  8     1    1      MN      -    LN   VSS
    Clead_n        cap_mim_m3_1      15    15    1    1      LN      -    VSS  -
    Mp_in          pfet_01v8         2     1     1    20     DPI     GP   VDD  VDD
    Mp_z           pfet_01v8         2     1     1    20     DPZ     GP   VDD  VDD
    Mp_fb          pfet_01v8         2     1     1    19     B       GP   VDD  VDD
    Mcas_p_in      pfet_01v8         4     0.5   1    1      MP      VCP  DPI  VDD
    Mcas_p_z       pfet_01v8         4     0.5   1    1      Z       VCP  DPZ  VDD
    Mfollow_p      nfet_03v3_nvt     10    0.6   2    1      VDD     MP   GP   VSS
    Msink_gp       nfet_01v8         4     8     1    10     GP      VBN  VSS  VSS
    Rlead_p        res_high_po_0p35  0.35  7     1    1      LEAD_P  -    MP   VSS
    Clead_p        cap_mim_m3_1      13    13    1    1      LEAD_P  -    VDD  -
    Mdecouple_vcn  nfet_01v8         6     10    1    1      VSS     VCN  VSS  VSS
    Mdecouple_vcp  pfet_01v8         6     10    1    1      VDD     VCP  VDD  VDD
}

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

set supply_net VDD
set ground_net VSS

# Gate lines of the mirrors, labelled so that extraction keeps their names
set named_nets {GN GP}

# Tracks of these nets sit next to the devices, so their straps stay short
set short_nets {A B X MN MP GN GP Z}

# Trunks of these nets pass beside the wells, never over them. Z swings over
# most of the supply, and 1.5 fF from its trunk into YS, A, B and the loop
# devices took R_X at ff_hot from 103 to 88 Ohm.
set outside_nets {Z}
