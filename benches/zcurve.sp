* zcurve testbench
* ==============================================================================
* zcurve.sp    X impedance against frequency for the datasheet
* ==============================================================================

.include design/slicer.spice

* Supplies and references
vdd  vdd 0 {vdd}
vy   y   0 0.9
iref 0   iref 10u

* Device under test and its load
xdut  vdd 0 x y iref out slicer
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

* Test current into X, Norton source removed
iac 0 x dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op

ac dec 50 10k 1g
let zre = real(v(x))
let zim = imag(v(x))
wrdata zcurve.txt zre zim

* The same two figures as the zx bench, to tie the curve to its run. The
* least real part is taken over every point, because a measure to=1g can drop
* the last point by rounding, and the least real part lies there.
let zmag = mag(v(x))
meas ac mag_1mhz_ohm find zmag at=1meg
let real_min_ohm = vecmin(zre)
print real_min_ohm
.endc

.end
