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

* Injection at the follower's gate
* vinject sits in series between the mirror input and the follower's gate,
* so both sides keep their loads, and iinject drives the same point with a
* current. The two runs give the voltage and current loop gains, which the
* script combines into the loop gain.
vinject $LOOP_NODE $INPUT_NODE dc 0 ac 1
iinject 0 $LOOP_NODE dc 0 ac 0

* Mirror input current, and Z held for AC
* chold is an attofarad while the loop is measured and a microfarad after.
imirror 0 $INPUT_NODE dc 0 ac 0
chold xdut.z zshort 1e-18
vzac  zshort 0 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Voltage and current loop gains, quiescent and at +5 uA and -5 uA
alter isig dc = 0
alter @vinject[acmag] = 1
alter @iinject[acmag] = 0
ac dec 40 10k 10g
let voltage_re = real(-v($INPUT_NODE) / v($LOOP_NODE))
let voltage_im = imag(-v($INPUT_NODE) / v($LOOP_NODE))
wrdata voltage_quiescent.txt voltage_re voltage_im
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 10k 10g
let current_re = real(i(vinject) / (1 - i(vinject)))
let current_im = imag(i(vinject) / (1 - i(vinject)))
wrdata current_quiescent.txt current_re current_im

alter isig dc = 5u
alter @vinject[acmag] = 1
alter @iinject[acmag] = 0
ac dec 40 10k 10g
let voltage_re = real(-v($INPUT_NODE) / v($LOOP_NODE))
let voltage_im = imag(-v($INPUT_NODE) / v($LOOP_NODE))
wrdata voltage_in.txt voltage_re voltage_im
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 10k 10g
let current_re = real(i(vinject) / (1 - i(vinject)))
let current_im = imag(i(vinject) / (1 - i(vinject)))
wrdata current_in.txt current_re current_im

alter isig dc = -5u
alter @vinject[acmag] = 1
alter @iinject[acmag] = 0
ac dec 40 10k 10g
let voltage_re = real(-v($INPUT_NODE) / v($LOOP_NODE))
let voltage_im = imag(-v($INPUT_NODE) / v($LOOP_NODE))
wrdata voltage_out.txt voltage_re voltage_im
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 10k 10g
let current_re = real(i(vinject) / (1 - i(vinject)))
let current_im = imag(i(vinject) / (1 - i(vinject)))
wrdata current_out.txt current_re current_im

* Mirror delay, Z current for a current into the mirror input
alter isig dc = 0
alter @iinject[acmag] = 0
alter @imirror[acmag] = 1
alter chold 1u
ac dec 10 100k 1meg
let gain_re = real(i(vzac))
let gain_im = imag(i(vzac))
wrdata delay.txt gain_re gain_im
.endc

.end
