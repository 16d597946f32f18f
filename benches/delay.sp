* delay testbench
* ==============================================================================
* delay.sp    Decision delay for 5 uA steps from the source
* ==============================================================================

.include design/slicer.spice

.param iref_ua=10

* Supplies and references
vdd  vdd 0 {vdd}
vy   y   0 0.9
iref 0   iref {iref_ua * 1e-6}

* Device under test and its load
xdut  vdd 0 x y iref out slicer
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

* Norton source with steps of 5 uA, shared with the model bench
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
