* model check: model X impedance
* ==============================================================================
* model_ac.sp    AC run of X on the Verilog-A model
* ==============================================================================

.include $CARD

* Supplies and references
vdd  vdd 0 $VDD
vy   y   0 0.9
iref 0   iref 10u

* Model and its load
nslicer vdd 0 x y iref out slicer_model
cload   out 0 2f

* Test current into X, source removed
iac 0 x dc 0 ac 1

.control
pre_osdi $OSDI
set num_threads=1
ac dec 20 10k 100meg
let zre  = real(v(x))
let zmag = mag(v(x))
meas ac model_rx_ohm       find zre  at=100k
meas ac model_mag_1mhz_ohm find zmag at=1meg
.endc

.end
