* supply testbench
* ==============================================================================
* supply.sp    Mean supply current, held levels and a 1010 pattern
* ==============================================================================

.include design/slicer.spice

* Supplies and references
* IREF comes from its own source, so it is not in the current of vdd.
vdd  vdd 0 {vdd}
vy   y   0 0.9
iref 0   iref 10u

* Device under test and its load
xdut  vdd 0 x y iref out slicer
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

* Norton source, 100k || 0.2p to 0.9 V
* +5 uA to 4 us, -5 uA to 8 us, then 1010 at 2 Mb/s to 12 us
vsrc   vref 0    0.9
vsense vref nsrc 0
rsrc   x    vref 100k
csrc   x    vref 0.2p
isig nsrc x pwl(0 5u 3.9995u 5u 4.0005u -5u 7.9995u -5u 8.0005u 5u
+ 8.4995u 5u 8.5005u -5u 8.9995u -5u 9.0005u 5u 9.4995u 5u 9.5005u -5u
+ 9.9995u -5u 10.0005u 5u 10.4995u 5u 10.5005u -5u 10.9995u -5u 11.0005u 5u
+ 11.4995u 5u 11.5005u -5u)

.save i(vdd)
.tran 1n 12u

.control
run
let idd = -1e6 * i(vdd)
meas tran idd_high_ua    avg idd from=2u to=4u
meas tran idd_low_ua     avg idd from=6u to=8u
meas tran idd_pattern_ua avg idd from=8u to=12u
.endc

.end
