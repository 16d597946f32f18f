v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
servo.sch    Slow transconductor holding X at Y through YS
==============================================================================} -420 -660 0 0 0.3 0.3 {}
T {Transconductor} -420 -480 0 0 0.25 0.25 {}
T {VBN has no load in this cell. The tail is drawn from VBP.} 120 -600 0 0 0.18 0.18 {}
T {Tail current} -420 60 0 0 0.25 0.25 {}
T {Integrating capacitor} 960 -480 0 0 0.25 0.25 {}
T {W=4 L=16, 64 um2 so the load adds little
to the pair's offset. Vsg is near 1.05 V at
ss_cold, which leaves the pair more than
0.3 V at 1.71 V} 40 -400 0 0 0.18 0.18 {}
T {W=4 L=16, the diode side of the load} 540 -350 0 0 0.18 0.18 {}
T {W=1 L=8, 8 um2 in weak inversion: about
30 fF of gate at X and 2 mV sigma for the
pair. Narrower devices match worse in this
kit, and wider ones lift the tail too high
for YS at 0.6 V} 40 -190 0 0 0.18 0.18 {}
T {W=1 L=8, the Y side of the pair} 540 -110 0 0 0.18 0.18 {}
T {8 p units in series from VBP act as one
of L=32 and carry about 0.3 uA} 40 190 0 0 0.18 0.18 {}
T {8 n units in parallel, about 37 nA each} 540 210 0 0 0.18 0.18 {}
T {3 n units in series, so the tail is about
14 nA (2.5 uA / 192) and Gm about 170 nS} 1040 190 0 0 0.18 0.18 {}
T {16 units W=25 L=25, 20.6 pF from YS to Y,
because the kit draws one MIM up to 30 um. A and B
couple into YS through the followers' gates, and
this capacitance holds that share of the loop gain
near 0.1.
Tied to Y, YS starts near Y at power-up, and
Gm / (2 pi C) puts the loop's unity gain
near 1.2 kHz} 1040 -420 0 0 0.18 0.18 {}
T {At power-up with Y already held, YS discharges
into the n-well of Mload_out by up to 170 mV
until VDD passes about Y - 0.6 V. MIRROR rides
up with VDD and needs about 50 us to come down,
and until then the servo cannot source current.
X - Y settles within 20 mV 0.14 to 0.62 ms
after the ramp.} 1040 -200 0 0 0.18 0.18 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -260 -600 0 0 {name=p3 lab=X}
C {ipin.sym} -260 -580 0 0 {name=p4 lab=Y}
C {opin.sym} -120 -600 0 0 {name=p5 lab=YS}
C {ipin.sym} 20 -600 0 0 {name=p6 lab=VBN}
C {ipin.sym} 20 -580 0 0 {name=p7 lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Mload_out
W=4
L=16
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
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 20 -300 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l4 sig_type=std_logic lab=YS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=Mload_diode
W=4
L=16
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
C {lab_pin.sym} 520 -330 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -300 0 0 {name=l6 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 520 -300 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -270 0 1 {name=l8 sig_type=std_logic lab=MIRROR}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=Min_x
W=1
L=8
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
C {lab_pin.sym} 20 -90 0 1 {name=l9 sig_type=std_logic lab=YS}
C {lab_pin.sym} -20 -60 0 0 {name=l10 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 -60 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l12 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=Min_y
W=1
L=8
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
C {lab_pin.sym} 520 -90 0 1 {name=l13 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 480 -60 0 0 {name=l14 sig_type=std_logic lab=Y}
C {lab_pin.sym} 520 -60 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -30 0 1 {name=l16 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=Msource[1:8]
W=4
L=4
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
C {lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=VDD,SOURCE[1:7]}
C {lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 260 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 290 0 1 {name=l20 sig_type=std_logic lab=SOURCE[1:7],DIODE}
C {sky130_fd_pr/nfet_01v8.sym} 500 260 0 0 {name=Mdiode[1:8]
W=4
L=8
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
C {lab_pin.sym} 520 230 0 1 {name=l21 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 480 260 0 0 {name=l22 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 520 260 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 290 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=Mtail[1:3]
W=4
L=8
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
C {lab_pin.sym} 1020 230 0 1 {name=l25 sig_type=std_logic lab=TAIL,SINK[1:2]}
C {lab_pin.sym} 980 260 0 0 {name=l26 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 1020 260 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 290 0 1 {name=l28 sig_type=std_logic lab=SINK[1:2],VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=Cint[1:16]
model=cap_mim_m3_1
W=25
L=25
MF=1
spiceprefix=X
}
C {lab_pin.sym} 1000 -330 0 1 {name=l29 sig_type=std_logic lab=YS}
C {lab_pin.sym} 1000 -270 0 1 {name=l30 sig_type=std_logic lab=Y}
