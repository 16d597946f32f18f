* decision testbench
* ==============================================================================
* decision.sp    Waveforms of one decision for the datasheet
* ==============================================================================

.include design/slicer.spice

* Supplies and references
vdd  vdd 0 {vdd}
vy   y   0 0.9
iref 0   iref 10u

* Device under test and its load
xdut  vdd 0 x y iref out slicer
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

* Norton source, 100k || 0.2p to 0.9 V
* One rising and one falling step of 5 uA with 1 ns edges
vsrc   vref 0    0.9
vsense vref nsrc 0
rsrc   x    vref 100k
csrc   x    vref 0.2p
isig nsrc x pwl(0 -5u 1.9995u -5u 2.0005u 5u 2.9995u 5u 3.0005u -5u)

.save i(vsense) v(x) v(xdut.z) v(xdut.zb) v(out) v(vdd)
.tran 0.1n 3.5u

.control
set wr_singlescale
set wr_vecnames
run
wrdata decision.txt i(vsense) v(x) v(xdut.z) v(xdut.zb) v(out) v(vdd)
.endc

.end
