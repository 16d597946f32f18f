* offset testbench
* ==============================================================================
* offset.sp    Toggle points of slow ramps through zero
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

* Norton source with slow ramps, shared with the model bench
.include benches/ramps.inc

.save i(vsense) v(out) v(vdd)

* A 50 ns step gives the same toggle points as 10 ns within 0.5 nA, at a
* sixth of the run time of the extracted core.
.tran 50n 412u

.control
set wr_singlescale
set wr_vecnames
run
wrdata offset.txt i(vsense) v(out) v(vdd)
.endc

.end
