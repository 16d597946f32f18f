* fold_delay testbench
* ==============================================================================
* fold_delay.sp    Decision delay for 5 uA steps with the drawn fold
* ==============================================================================

* The fold comes from its layout. The blocks around it stay schematic and are
* read from the netlists that the build makes.
.include build/netlists/bias.spice
.include build/netlists/conveyor_core.spice
.include build/netlists/servo.spice
.include build/netlists/z_gain.spice
.include build/netlists/out_buffer.spice
.include design/slicer.spice

.param iref_ua=10

* Supplies and references
vdd  vdd 0 {vdd}
vy   y   0 0.9
iref 0   iref {iref_ua * 1e-6}

* Device under test and its load
xdut  vdd 0 x y iref out slicer
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

* Norton source with steps of 5 uA, shared with the delay bench
.include benches/steps.inc

.save i(vsense) v(out) v(vdd)
.tran 0.1n 6u

.control
set wr_singlescale
set wr_vecnames
run
wrdata fold_delay.txt i(vsense) v(out) v(vdd)
.endc

.end
