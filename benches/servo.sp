* servo testbench
* ==============================================================================
* servo.sp    Loop gain of the servo, broken at YS
* ==============================================================================

* Supplies and references
vdd  vdd 0 {vdd}
vy   y   0 0.9
iref 0   iref 10u

* Slicer blocks, with the servo output apart from the core's YS
xbias   vdd 0 iref vbn vbp vcn vcp vfn vfp          bias
xcore   vdd 0 x ys vbn vbp vcn vcp fn fp mn mp z    conveyor_core
xservo  vdd 0 x y servo_out vbn vbp                 servo
xfold   vdd 0 vbn vbp vfn vfp fn fp mn mp           fold
xzgain  vdd 0 z zb                                  z_gain
xbuffer vdd 0 zb out                                out_buffer
xload   out 0 0 vdd vdd outb                        sky130_fd_sc_hd__inv_1

* Estimated wire loads of the top level
cwire_x    x         0  5f
cwire_y    y         0  5f
cwire_ys   servo_out 0  5f
cwire_iref iref      0  5f
cwire_vbn  vbn       0 10f
cwire_vbp  vbp       0 10f
cwire_vcn  vcn       0 10f
cwire_vcp  vcp       0 10f
cwire_vfn  vfn       0 10f
cwire_vfp  vfp       0 10f
cwire_fn   fn        0  5f
cwire_fp   fp        0  5f
cwire_mn   mn        0  5f
cwire_mp   mp        0  5f
cwire_z    z         0  3f
cwire_zb   zb        0  2f
cwire_out  out       0  5f

* Norton source, 100k || 0.2p to 0.9 V
vsrc vref 0 0.9
rsrc x    vref 100k
csrc x    vref 0.2p

* Loop break at YS
* The inductor closes the loop at DC only. At 1e12 H its reactance stays far
* above the servo's output impedance down to the lowest frequency swept.
lbreak  servo_out ys     1e12
cinject ys        inject 1
vinject inject    0      dc 0 ac 1

.control
op
let x_minus_y_mv  = 1000 * (v(x) - v(y))
let ys_minus_y_mv = 1000 * (v(ys) - v(y))
print x_minus_y_mv ys_minus_y_mv

* A loop gain that never falls through unity leaves the measures empty, and
* the run then fails.
ac dec 20 0.1 100meg
let loop_gain = -v(servo_out) / v(ys)
let gain_db   = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
meas ac dc_gain_db  find gain_db   at=0.1
meas ac unity_hz    when gain_db=0 fall=1
meas ac unity_phase find phase_deg when gain_db=0 fall=1
let phase_margin_deg = 180 + unity_phase
print dc_gain_db unity_hz phase_margin_deg
.endc

.end
