* zx testbench
* ==============================================================================
* zx.sp    X input impedance, X - Y and loop headroom
* ==============================================================================

.include design/slicer.spice

.param yref=0.9 iref_ua=10

* Supplies and references
* Y is 0.9 V and IREF 10 uA. The sweeps move them with --at yref=... and
* --at iref_ua=...
vdd  vdd 0 {vdd}
vy   y   0 {yref}
iref 0   iref {iref_ua * 1e-6}

* Device under test and its load
xdut  vdd 0 x y iref out slicer
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

* Test current into X
* The Norton source is removed, so X is biased by the conveyor alone.
iac 0 x dc 0 ac 1

.control
op
let x_minus_y_mv = 1000 * (v(x) - v(y))
let headroom_a_v = v(xdut.xcore.a)
let headroom_b_v = v(vdd) - v(xdut.xcore.b)
print x_minus_y_mv headroom_a_v headroom_b_v

ac dec 20 1 1g
let zre  = real(v(x))
let zim  = imag(v(x))
let zmag = mag(v(x))
meas ac re_10k_ohm   find zre  at=10k
meas ac rx_100k_ohm  find zre  at=100k
meas ac re_1mhz_ohm  find zre  at=1meg
meas ac im_1mhz_ohm  find zim  at=1meg
meas ac mag_1mhz_ohm find zmag at=1meg
meas ac real_min_ohm min  zre  from=10k to=1g
.endc

.end
