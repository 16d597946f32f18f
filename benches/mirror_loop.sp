* mirror_loop testbench
* ==============================================================================
* mirror_loop.sp    Local loop of one buffered mirror gate
* ==============================================================================

.include $HEADER
.include $NETLIST
.include $ROOT/design/slicer.spice

.param iref_ua=$IREF_UA

* Supplies and references
vdd  vdd 0 {vdd}
vy   y   0 0.9
iref 0   iref {iref_ua * 1e-6}

* Slicer and its load
xdut  vdd 0 x y iref out slicer
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_1

* Norton source, at the DC input of each run
vsrc vref 0 0.9
rsrc x    vref 100k
csrc x    vref 0.2p
isig vref x dc 0

* Loop break at the follower's gate
* Closed for DC through lbreak and driven for AC through cbreak. The mirror
* input is a high-impedance node, so lbreak is a megahenry, which at 1 H would
* load it with 63 kOhm at 10 kHz. The second part shorts lbreak and opens
* cbreak, so the loop is whole again.
lbreak $INPUT_NODE $LOOP_NODE 1e6
cbreak $LOOP_NODE  inject     1
vinject inject 0 dc 0 ac 1

* Mirror input current, and Z held for AC
* chold is an attofarad while the loop is broken and a microfarad after.
imirror 0 $INPUT_NODE dc 0 ac 0
chold xdut.z zshort 1e-18
vzac  zshort 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Loop gain at each input
op
ac dec 40 100k 10g
let loop_re = real(-v($INPUT_NODE) / v($LOOP_NODE))
let loop_im = imag(-v($INPUT_NODE) / v($LOOP_NODE))
wrdata loop_quiescent.txt loop_re loop_im

alter isig dc = 5u
op
ac dec 40 100k 10g
let loop_re = real(-v($INPUT_NODE) / v($LOOP_NODE))
let loop_im = imag(-v($INPUT_NODE) / v($LOOP_NODE))
wrdata loop_in.txt loop_re loop_im

alter isig dc = -5u
op
ac dec 40 100k 10g
let loop_re = real(-v($INPUT_NODE) / v($LOOP_NODE))
let loop_im = imag(-v($INPUT_NODE) / v($LOOP_NODE))
wrdata loop_out.txt loop_re loop_im

* Mirror delay, Z current for a current into the mirror input
alter isig dc = 0
alter lbreak 1e-15
alter cbreak 1e-18
alter vinject ac = 0
alter imirror ac = 1
alter chold 1u
op
ac dec 10 100k 1meg
let gain_re = real(i(vzac))
let gain_im = imag(i(vzac))
wrdata delay.txt gain_re gain_im
.endc

.end
