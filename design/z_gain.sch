v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 -180 -60 -180 {lab=Z}
N -60 -260 -60 -180 {lab=Z}
N -60 -180 -60 -100 {lab=Z}
N -60 -260 -20 -260 {lab=Z}
N -60 -100 -20 -100 {lab=Z}
N 20 -230 20 -180 {lab=ZB}
N 20 -180 20 -130 {lab=ZB}
N 20 -180 640 -180 {lab=ZB}
N 640 -260 640 -180 {lab=ZB}
N 640 -180 640 -100 {lab=ZB}
N 640 -260 680 -260 {lab=ZB}
N 640 -100 680 -100 {lab=ZB}
N 640 -340 640 -260 {lab=ZB}
N 720 -230 720 -180 {lab=Z}
N 720 -180 720 -130 {lab=Z}
N 720 -180 800 -180 {lab=Z}
N 800 -180 800 20 {lab=Z}
N -60 20 800 20 {lab=Z}
N -60 -100 -60 20 {lab=Z}
T {==============================================================================
z_gain.sch    Inverting gain stage at Z with a follower clamp
==============================================================================} -420 -560 0 0 0.3 0.3 {}
T {Gain stage} -140 -400 0 0 0.25 0.25 {}
T {Z clamp} 600 -400 0 0 0.25 0.25 {}
T {Followers from ZB hold Z near the threshold while an input is held, so
that the Z outputs of the core stay in saturation and need no recovery on
the next edge. Both are off while ZB crosses mid-rail, which keeps the
toggle point. The gain stage then rests near its threshold and draws its
crowbar current while held (5 to 7 uA at tt, 12 to 15 uA at ff_hot).} 600 60 0 0 0.18 0.18 {}
T {W=0.55 L=0.15, near minimum so the gate
area at Z stays small} 140 -290 0 0 0.18 0.18 {}
T {W=0.42 L=0.6, lengthened to match the weak
pfet, which puts the threshold near mid-rail
and holds the crowbar peak to about 7 uA} 140 -130 0 0 0.18 0.18 {}
T {W=1 L=0.15 lvt, so that the nfet still holds Z at
the slow-n crossings before ZB reaches VDD. Only its
source junction lands on Z.} 840 -290 0 0 0.18 0.18 {}
T {W=1 L=0.35 lvt with its body on VDD. Wider holds
Z closer at sf, -40 C, where ZB sits at VSS, but lifts
ZB's low level and the out_buffer's static current at
fs and ff, 85 C.} 840 -130 0 0 0.18 0.18 {}
C {iopin.sym} -380 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -480 0 0 {name=p2 lab=VSS}
C {ipin.sym} -240 -500 0 0 {name=p3 lab=Z}
C {opin.sym} -100 -500 0 0 {name=p4 lab=ZB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=Mpull_up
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
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=Mpull_down
W=0.42
L=0.6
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -260 0 0 {name=Mclamp_up
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 -290 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -260 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -100 0 0 {name=Mclamp_down
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 -100 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -70 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -140 -180 0 0 {name=l9 sig_type=std_logic lab=Z}
C {lab_pin.sym} 640 -340 0 1 {name=l10 sig_type=std_logic lab=ZB}
