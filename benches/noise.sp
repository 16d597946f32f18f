* noise testbench
* ==============================================================================
* noise.sp    Input-referred noise current at X, Z held at threshold
* ==============================================================================

.include design/slicer.spice

* Supplies and references
vdd  vdd  0 {vdd}
vy   y    0 0.9
iref 0    iref 10u
vmid half 0 {vdd / 2}

* Device under test and its load
xdut  vdd 0 x y iref out slicer
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

* Norton source, 100k || 0.2p to 0.9 V
* The source resistor is kept silent, so the figure is the slicer's own noise.
vsrc vref 0 0.9
rsrc x    vref 100k noisy=0
csrc x    vref 0.2p
isig vref x dc 0 ac 1

* Z held at the threshold
* The bit is decided as Z passes the z_gain threshold with both clamps off, so
* the noise that counts is the current into Z there. Z has no operating point
* of its own, so a DC loop through a large inductor holds it where OUT sits
* between the rails, and rz with cz (1000 s) ground that loop for AC. The
* inductor reaches Z inside xdut by its flattened name.
ez   zset   half  out half 0.5
rz   zset   zhold 1k noisy=0
cz   zhold  0     1
lz   xdut.z zhold 1e6

* Noise band, 500 Hz to 50 MHz
* Z integrates the current for about one delay (10 ns) before OUT moves, and an
* average over 10 ns passes noise up to 1 / (2 x 10 ns). Noise under 500 Hz
* goes through fewer than three periods in a 5 ms record and acts as offset.

.control
* KLU gives wrong .noise results, so the sparse solver is selected.
option sparse

op
let z_threshold_v = v(xdut.z)
let z_out_v = v(out)
print z_threshold_v z_out_v
if z_out_v < 0.1 * v(vdd) | z_out_v > 0.9 * v(vdd)
  echo Error: OUT sits near a rail so Z is not at the z_gain threshold
  quit 1
end

noise v(xdut.z) isig dec 20 500 50meg 1
let inoise_na = 1e9 * inoise_total
print inoise_na

noise v(xdut.z) isig lin 1 1meg 1meg
let inoise_1mhz_pa = 1e12 * inoise_spectrum
print inoise_1mhz_pa
.endc

.end
