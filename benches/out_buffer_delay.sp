* out_buffer_delay testbench
* ==============================================================================
* out_buffer_delay.sp    Decision delay with the drawn output buffer
* ==============================================================================

* The output buffer comes from its layout. The blocks around it stay schematic
* and are read from the netlists that the build makes.
.include build/netlists/bias.spice
.include build/netlists/conveyor_core.spice
.include build/netlists/fold.spice
.include build/netlists/servo.spice
.include build/netlists/z_gain.spice
.include design/slicer.spice

* Supplies and references
vdd  vdd 0 {vdd}
vy   y   0 0.9
iref 0   iref 10u

* Device under test and its load
xdut  vdd 0 x y iref out slicer
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

* Norton source with steps of 5 uA
.include benches/steps.inc

.save i(vsense) v(out) v(vdd)
.tran 0.1n 6u

.control
set wr_singlescale
set wr_vecnames
run
wrdata delay.txt i(vsense) v(out) v(vdd)
.endc

.end
