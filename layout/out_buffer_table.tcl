# ==============================================================================
# out_buffer_table.tcl    Floorplan and nets of the output buffer
# ==============================================================================

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The output inverter stands in the lower row and the first inverter above it.
# ZB then has only gate contacts, on the top channel, and ZBUF stays in the
# channel between the rows. signoff extract gives 0.11 fF from ZB to ZBUF this
# way and 1.10 fF with all four devices in one row.
set floorplan {
    drive {
        { {line Mdrive_n} }
        { {line Mdrive_p} }
    }
    first {
        { {line Mfirst_n} }
        { {line Mfirst_p} }
    }
}

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# Ports in the order of the schematic's subcircuit
set ports {VDD VSS ZB OUT}

# ZB comes from the gain stage on the right and OUT goes on to the load
set port_sides {
    VDD left  VSS left  ZB right  OUT left
}

set supply_net VDD
set ground_net VSS

set named_nets {}

# ZB crosses the threshold slowly, so its track sits next to the gates
set short_nets {ZB}

set outside_nets {}
