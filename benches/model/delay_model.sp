* model check: model delay
* ==============================================================================
* delay_model.sp    Steps of 5 uA into the Verilog-A model
* ==============================================================================

.include $CARD

* Supplies and references
vdd  vdd 0 $VDD
vy   y   0 0.9
iref 0   iref 10u

* Model and its load, a capacitor for the inverter's gate
nslicer vdd 0 x y iref out slicer_model
cload   out 0 2f

.include $ROOT/benches/steps.inc

.control
pre_osdi $OSDI
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 6u
wrdata edge_model.txt i(vsense) v(out) v(vdd)
.endc

.end
