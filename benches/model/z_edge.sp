* model fit: output stage
* ==============================================================================
* z_edge.sp    Z ramps through the threshold, delay to OUT
* ==============================================================================

.include $HEADER
.include $NETLIST

* Supplies
vdd vdd 0 {vdd}

* Gain stage, buffer and load
* Z ramps between its clamp levels at the slope that the X current gives it.
vz     z   0 pwl(0 $Z_HIGH 100n $Z_HIGH $RAMP_DOWN $Z_LOW 300n $Z_LOW $RAMP_UP $Z_HIGH)
xzgain vdd 0 z zb      z_gain
xbuf   vdd 0 zb out    out_buffer
xload  out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran 0.02n 500n
meas tran z_fall   when v(z)=$V_TH fall=1
meas tran out_rise when v(out)=$OUT_MID rise=1
meas tran z_rise   when v(z)=$V_TH rise=1
meas tran out_fall when v(out)=$OUT_MID fall=1
let t_rise_ns = 1e9 * (out_rise - z_fall)
let t_fall_ns = 1e9 * (out_fall - z_rise)
print t_rise_ns t_fall_ns
.endc

.end
