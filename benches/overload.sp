* overload testbench
* ==============================================================================
* overload.sp    Bits and X - Y after overloads of 200 uA
* ==============================================================================

.include design/slicer.spice

.param iref_ua=10 overload_ua=200

* Supplies and references
* The run starts from the operating point, where the servo has settled and
* its power-up boost has ended.
vdd  vdd 0 {vdd}
vy   y   0 0.9
iref 0   iref {iref_ua * 1e-6}

* Device under test and its load
xdut  vdd 0 x y iref out slicer
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

* Norton source, 100k || 0.2p to 0.9 V
vsrc   vref 0    0.9
vsense vref nsrc 0
rsrc   x    vref 100k
csrc   x    vref 0.2p

* Alternating bits of 5 uA
* Each overload ends where the next bit takes the opposite sign.
ibits nsrc x pulse(-5u 5u 0.4995u 1n 1n 499n 1u)
iover nsrc x pwl(0 0 4.9995u 0 5.0005u {overload_ua * 1e-6} 6.9995u {overload_ua * 1e-6} 7.0005u 0
+ 18.4995u 0 18.5005u {-overload_ua * 1e-6} 20.4995u {-overload_ua * 1e-6} 20.5005u 0)

.save i(vsense) v(x) v(y) v(out) v(vdd)
.tran 1n 31u

.control
set wr_singlescale
set wr_vecnames
run
wrdata overload.txt i(vsense) v(x) v(y) v(out) v(vdd)
.endc

.end
