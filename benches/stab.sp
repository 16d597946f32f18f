* stab testbench
* ==============================================================================
* stab.sp    X settling after 250 ns steps from the source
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
vsrc   vref 0    0.9
vsense vref nsrc 0
rsrc   x    vref 100k
csrc   x    vref 0.2p
isig nsrc x pulse(-5u 5u 0.9995u 1n 1n 249n 500n)

.save i(vsense) v(out) v(vdd) v(x)
.tran 0.1n 3.249u

.control
set wr_singlescale
set wr_vecnames
run
wrdata stab.txt i(vsense) v(out) v(vdd) v(x)
.endc

.end
