* servo_zx testbench
* ==============================================================================
* servo_zx.sp    X impedance of the drawn servo in the slicer
* ==============================================================================

* The servo comes from its layout. The blocks around it, the core too, stay
* schematic and are read from the netlists that the build makes.
.include build/netlists/bias.spice
.include build/netlists/conveyor_core.spice
.include build/netlists/fold.spice
.include build/netlists/z_gain.spice
.include build/netlists/out_buffer.spice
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
op
let x_minus_y_mv = 1000 * (v(x) - v(y))
print x_minus_y_mv

ac dec 20 1 1g
let zre = real(v(x))
meas ac rx_100k_ohm  find zre at=100k
meas ac real_min_ohm min  zre from=10k to=1g
.endc

.end
