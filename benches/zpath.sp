* zpath testbench
* ==============================================================================
* zpath.sp    Current gain from X to Z with Z held at mid-rail
* ==============================================================================

* Supplies and references
vdd  vdd 0 {vdd}
vy   y   0 0.9
iref 0   iref 10u

* Conveyor with its bias and fold, Z held at mid-rail
xbias vdd 0 iref vbn vbp vcn vcp vfn vfp                bias
xcore vdd 0 x y vbn vbp vcn vcp fn fp mn mp z           conveyor_core
xfold vdd 0 vbn vbp vfn vfp fn fp mn mp                 fold
vz    z   0 {vdd / 2}

* Norton source at DC, 100k to 0.9 V
vsrc vref 0 0.9
rsrc x    vref 100k
isig vref x dc 0

.control
dc isig -5u 5u 5u
let iz = -i(vz)
meas dc iz_low  find iz at=-5u
meas dc iz_zero find iz at=0
meas dc iz_high find iz at=5u
let z_current_gain = (iz_high - iz_low) / 10u
let z_offset_na = 1e9 * iz_zero
print z_current_gain z_offset_na
.endc

.end
