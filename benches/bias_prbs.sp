* bias_prbs testbench
* ==============================================================================
* bias_prbs.sp    Power-up and 100 PRBS7 bits at 2 Mb/s with the drawn bias
* ==============================================================================

* The bias comes from its layout. The blocks around it stay schematic and are
* read from the netlists that the build makes.
.include build/netlists/conveyor_core.spice
.include build/netlists/fold.spice
.include build/netlists/servo.spice
.include build/netlists/z_gain.spice
.include build/netlists/out_buffer.spice
.include design/slicer.spice

.param iref_ua=10

* Supplies and references
* The supply ramps from 0 V and the run starts with no operating point.
vdd  vdd 0 pwl(0 0 1u {vdd})
vy   y   0 0.9
iref 0   iref {iref_ua * 1e-6}

* Device under test and its load
xdut  vdd 0 x y iref out slicer
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

* Norton source, 100k || 0.2p to 0.9 V, and the stimulus of the prbs bench
vsrc   vref 0    0.9
vsense vref nsrc 0
rsrc   x    vref 100k
csrc   x    vref 0.2p
.include build/stimulus/prbs.inc

.save v(out) v(vdd)
.tran 1n 56u uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata bias_prbs.txt v(out) v(vdd)
.endc

.end
