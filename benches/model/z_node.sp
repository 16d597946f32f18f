* model fit: Z node
* ==============================================================================
* z_node.sp    Z clamp levels, current gain and capacitance
* ==============================================================================

.include $HEADER
.include $NETLIST
.include $ROOT/design/slicer.spice

* Supplies and references
vdd  vdd 0 {vdd}
vy   y   0 0.9
iref 0   iref 10u

* Slicer and its load
* Z is reached inside the slicer by its flattened name.
xdut  vdd 0 x y iref out slicer
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

* Norton source at DC, 100k to 0.9 V
vsrc vref 0 0.9
rsrc x    vref 100k
isig vref x dc 0 ac 0

* Z held for DC and free above a few hertz. The hold opens with rhold at a
* teraohm, and chold shorts Z for AC when it is a microfarad.
rhold xdut.z hold   1m
lhold hold   zhold  1
vhold zhold  0      $V_HOLD
chold xdut.z zshort 1e-18
vac   zshort 0      0
iz    0      xdut.z dc 0 ac 1

.control
set num_threads=1

* Clamp levels with Z free
alter rhold 1e12
dc isig 5u 1u -1u
meas dc z_in_5u  find v(xdut.z) at=5u
meas dc z_in_2u  find v(xdut.z) at=2u
dc isig -5u -1u 1u
meas dc z_out_5u find v(xdut.z) at=-5u
meas dc z_out_2u find v(xdut.z) at=-2u

* Current gain and capacitance with Z held where ZB is at mid-rail, so that
* both clamp followers are off
alter rhold 1m
dc isig -5u 5u 5u
let iz = i(vhold)
meas dc iz_out find iz at=-5u
meas dc iz_in  find iz at=5u
let gain_z = abs(iz_in - iz_out) / 10u
print gain_z
ac lin 1 $F_CZ $F_CZ
let yz = 1 / v(xdut.z)
let c_z_ff = 1e15 * imag(yz) / (2 * pi * $F_CZ)
let g_z_us = 1e6 * real(yz)
print c_z_ff g_z_us

* Delay of the current from X to Z, Z shorted
alter @iz[acmag] = 0
alter @isig[acmag] = 1
alter chold 1u
ac lin 1 $F_DELAY $F_DELAY
let lag = -cph(-i(vac))
let t_z_ns = 1e9 * lag / (2 * pi * $F_DELAY)
let gain_ac = mag(i(vac))
print t_z_ns gain_ac
.endc

.end
