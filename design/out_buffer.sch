v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 -180 -60 -180 {lab=ZB}
N -60 -260 -60 -180 {lab=ZB}
N -60 -180 -60 -100 {lab=ZB}
N -60 -260 -20 -260 {lab=ZB}
N -60 -100 -20 -100 {lab=ZB}
N 20 -230 20 -180 {lab=ZBUF}
N 20 -180 20 -130 {lab=ZBUF}
N 20 -180 320 -180 {lab=ZBUF}
N 320 -180 640 -180 {lab=ZBUF}
N 640 -260 640 -180 {lab=ZBUF}
N 640 -180 640 -100 {lab=ZBUF}
N 640 -260 680 -260 {lab=ZBUF}
N 640 -100 680 -100 {lab=ZBUF}
N 720 -230 720 -180 {lab=OUT}
N 720 -180 720 -130 {lab=OUT}
N 720 -180 800 -180 {lab=OUT}
T {==============================================================================
out_buffer.sch    Non-inverting buffer from ZB to OUT
==============================================================================} -420 -560 0 0 0.3 0.3 {}
T {First inverter} -140 -400 0 0 0.25 0.25 {}
T {Output inverter} 600 -400 0 0 0.25 0.25 {}
T {W=0.55 L=0.15, the z_gain pair again, which
keeps the load on ZB light and the crowbar
small while ZB crosses slowly} 140 -290 0 0 0.18 0.18 {}
T {W=0.42 L=0.3. At L=0.6 it took 0.74 ns to pull
ZBUF down on a rising edge at ff_hot with every
block drawn, the longest step after Z} 140 -130 0 0 0.18 0.18 {}
T {W=0.84 L=0.15, the minimum 2:1 inverter
already drives inv_1 and 5 fF of wire with
edges under 0.2 ns at ss, 1.71 V, -40 C} 840 -290 0 0 0.18 0.18 {}
T {W=0.42 L=0.15. A wider pair would only raise
the crowbar spike while Z crosses slowly} 840 -130 0 0 0.18 0.18 {}
C {iopin.sym} -380 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -480 0 0 {name=p2 lab=VSS}
C {ipin.sym} -240 -500 0 0 {name=p3 lab=ZB}
C {opin.sym} -100 -500 0 0 {name=p4 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=Mfirst_p
W=0.55
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -290 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -260 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=Mfirst_n
W=0.42
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -100 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -70 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -260 0 0 {name=Mdrive_p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -290 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -260 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=Mdrive_n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -100 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -70 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -140 -180 0 0 {name=l9 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 800 -180 0 1 {name=l10 sig_type=std_logic lab=OUT}
C {lab_wire.sym} 320 -180 0 0 {name=l11 sig_type=std_logic lab=ZBUF}
