* model fit: X impedance
* ==============================================================================
* x_impedance.sp    AC run of X for R_X, L_X and R_P
* ==============================================================================

.include $HEADER
.include $NETLIST
.include $ROOT/design/slicer.spice

* Supplies and references
vdd  vdd 0 {vdd}
vy   y   0 0.9
iref 0   iref 10u

* Slicer and its load
xdut  vdd 0 x y iref out slicer
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

* Test current into X, source removed
iac 0 x dc 0 ac 1

.control
set num_threads=1
op
let idd_ua = -1e6 * i(vdd)
print idd_ua

ac dec 20 10k 100meg
let zre = real(v(x))
let zim = imag(v(x))
meas ac re_100k find zre at=100k
meas ac im_100k find zim at=100k
meas ac re_1meg find zre at=1meg
meas ac im_1meg find zim at=1meg
meas ac re_10meg find zre at=10meg
meas ac im_10meg find zim at=10meg
.endc

.end
