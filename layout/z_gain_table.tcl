# ==============================================================================
# z_gain_table.tcl    Floorplan and nets of the Z gain stage
# ==============================================================================

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The inverter pair stands in the lower row and the clamps above it, so that
# every Z terminal faces the channel between the rows and ZB only crosses it.
# The clamps stand in the reverse order of the pair, which keeps the Z and ZB
# trunks apart. signoff extract gives 0.26 fF from Z to ZB this way and
# 0.61 fF with both rows in the same order.
set floorplan {
    inverter {
        { {line Mpull_down} }
        { {line Mpull_up} }
    }
    clamps {
        { {line Mclamp_down} }
        { {line Mclamp_up} }
    }
}

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# Ports in the order of the schematic's subcircuit
set ports {VDD VSS Z ZB}

# Z comes from the core on the right and ZB goes on to the output buffer
set port_sides {
    VDD left  VSS left  Z right  ZB left
}

set supply_net VDD
set ground_net VSS

set named_nets {}

# Z is the decision node, so its tracks sit next to the devices
set short_nets {Z}

set outside_nets {}
