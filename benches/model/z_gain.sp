* model fit: decision stage
* ==============================================================================
* z_gain.sp    Threshold and width of z_gain with out_buffer and load
* ==============================================================================

.include $HEADER
.include $NETLIST

* Supplies
vdd vdd 0 {vdd}

* Gain stage, buffer and load, Z driven from a source
vz     z   0 0.9
xzgain vdd 0 z zb      z_gain
xbuf   vdd 0 zb out    out_buffer
xload  out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
dc vz 0.5 1.3 0.2m
meas dc v_th_v    find v(z) when v(out)=$OUT_MID
meas dc z_below_v find v(z) when v(out)=$OUT_HIGH
meas dc z_above_v find v(z) when v(out)=$OUT_LOW
meas dc z_hold_v  find v(z) when v(zb)=$OUT_MID
.endc

.end
