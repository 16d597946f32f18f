* startup testbench
* ==============================================================================
* startup.sp    Power-up and settling of X - Y through the servo
* ==============================================================================

.include design/slicer.spice

* Supplies and references
* The supply ramps from 0 V and the run starts with no operating point.
vdd  vdd 0 pwl(0 0 1u {vdd})
vy   y   0 0.9
iref 0   iref 10u

* Device under test and its load
xdut  vdd 0 x y iref out slicer
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

* Norton source at rest, 100k || 0.2p to 0.9 V
vsrc vref 0 0.9
rsrc x    vref 100k
csrc x    vref 0.2p

.save v(x) v(y) v(xdut.ys) v(vdd)
.tran 10n 1.5m uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(x) v(y) v(xdut.ys) v(vdd)
.endc

.end
