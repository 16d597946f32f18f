* model fit: offset
* ==============================================================================
* offset_ramp.sp    Toggle points of slow ramps, no mismatch
* ==============================================================================

.include $HEADER
.include $NETLIST
.include $ROOT/design/slicer.spice

* Supplies and references
vdd  vdd 0 {vdd}
vy   y   0 0.9
iref 0   iref 10u

* Slicer and its load
xdut  vdd 0 x y iref out slicer
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

.include $ROOT/benches/ramps.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsense) v(out) v(vdd)
tran 50n 412u
wrdata offset.txt i(vsense) v(out) v(vdd)
.endc

.end
