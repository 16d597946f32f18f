v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
z_gain.sch    Inverting gain stage at Z with a follower clamp
==============================================================================} -420 -520 0 0 0.3 0.3 {}
T {Gain stage} -420 -400 0 0 0.25 0.25 {}
T {Z clamp} 360 -400 0 0 0.25 0.25 {}
T {Followers from ZB hold Z near the threshold while an input is held, so
that the Z outputs of the core stay in saturation and need no recovery on
the next edge. Both are off while ZB crosses mid-rail, which keeps the
toggle point. The gain stage then rests near its threshold and draws its
crowbar current while held (5 to 7 uA at tt, 12 to 15 uA at ff_hot).} 360 -40 0 0 0.18 0.18 {}
T {W=1 L=0.15 lvt, so that the nfet still holds Z at
the slow-n crossings before ZB reaches VDD. Only its
source junction lands on Z.} 440 -350 0 0 0.18 0.18 {}
T {W=1 L=0.35 lvt with its body on VDD. Wider holds
Z closer at sf, -40 C, where ZB sits at VSS, but lifts
ZB's low level and the out_buffer's static current at
fs and ff, 85 C.} 440 -190 0 0 0.18 0.18 {}
T {W=0.55 L=0.15, near minimum so the gate
area at Z stays small} 40 -350 0 0 0.18 0.18 {}
T {W=0.42 L=0.6, lengthened to match the weak
pfet, which puts the threshold near mid-rail
and holds the crowbar peak to about 7 uA} 40 -190 0 0 0.18 0.18 {}
C {iopin.sym} -380 -460 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -440 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -460 0 0 {name=p3 lab=Z}
C {opin.sym} -220 -460 0 0 {name=p4 lab=ZB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=Mpull_up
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
C {lab_pin.sym} 20 -350 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -320 0 0 {name=l2 sig_type=std_logic lab=Z}
C {lab_pin.sym} 20 -320 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -290 0 1 {name=l4 sig_type=std_logic lab=ZB}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=Mpull_down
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
C {lab_pin.sym} 20 -190 0 1 {name=l5 sig_type=std_logic lab=ZB}
C {lab_pin.sym} -20 -160 0 0 {name=l6 sig_type=std_logic lab=Z}
C {lab_pin.sym} 20 -160 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -130 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -320 0 0 {name=Mclamp_up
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
C {lab_pin.sym} 420 -350 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -320 0 0 {name=l10 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 420 -320 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -290 0 1 {name=l12 sig_type=std_logic lab=Z}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -160 0 0 {name=Mclamp_down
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
C {lab_pin.sym} 420 -190 0 1 {name=l13 sig_type=std_logic lab=Z}
C {lab_pin.sym} 380 -160 0 0 {name=l14 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 420 -160 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -130 0 1 {name=l16 sig_type=std_logic lab=VSS}
