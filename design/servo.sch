v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -270 20 -90 {lab=YS}
N 520 -270 520 -90 {lab=MIRROR}
N 480 -300 480 -270 {lab=MIRROR}
N 480 -270 520 -270 {lab=MIRROR}
N -20 -360 -20 -300 {lab=MIRROR}
N -20 -360 480 -360 {lab=MIRROR}
N 480 -360 480 -300 {lab=MIRROR}
N 20 -30 20 0 {lab=TAIL}
N 20 0 520 0 {lab=TAIL}
N 520 -30 520 0 {lab=TAIL}
N 480 230 480 260 {lab=DIODE}
N 480 230 520 230 {lab=DIODE}
N 940 260 980 260 {lab=DIODE}
N 940 200 940 260 {lab=DIODE}
N 520 200 940 200 {lab=DIODE}
N 520 200 520 230 {lab=DIODE}
N 1620 -300 1640 -300 {lab=NW}
N 1640 -300 1640 -270 {lab=NW}
N 1620 -270 1640 -270 {lab=NW}
N 1520 1030 1520 1210 {lab=YS}
N 20 1030 20 1210 {lab=BX}
N -20 1000 -20 1030 {lab=BX}
N -20 1030 20 1030 {lab=BX}
N 520 1030 520 1210 {lab=BY}
N 480 1000 480 1030 {lab=BY}
N 480 1030 520 1030 {lab=BY}
N 20 1270 20 1300 {lab=BTAIL}
N 20 1300 520 1300 {lab=BTAIL}
N 520 1270 520 1300 {lab=BTAIL}
N 1020 1030 1020 1180 {lab=DOWN}
N 1020 1180 1020 1210 {lab=DOWN}
N 980 1210 980 1240 {lab=DOWN}
N 980 1210 1020 1210 {lab=DOWN}
N 1440 1240 1480 1240 {lab=DOWN}
N 1440 1180 1440 1240 {lab=DOWN}
N 1020 1180 1440 1180 {lab=DOWN}
N 980 760 980 790 {lab=SHARE}
N 980 790 1020 790 {lab=SHARE}
N -20 700 -20 760 {lab=SHARE}
N -20 700 480 700 {lab=SHARE}
N 480 700 980 700 {lab=SHARE}
N 980 700 980 760 {lab=SHARE}
N 480 700 480 760 {lab=SHARE}
T {==============================================================================
servo.sch    Slow transconductor holding X at Y through YS
==============================================================================} -420 -660 0 0 0.3 0.3 {}
T {Transconductor} -420 -480 0 0 0.25 0.25 {}
T {VBN feeds the boost alone. The tail of the main pair is drawn from VBP.} 120 -600 0 0 0.18 0.18 {}
T {W=4 L=16, 64 um2 so the load adds little
to the pair's offset. Vsg is near 1.05 V at
ss_cold, which leaves the pair more than
0.3 V at 1.71 V. Its n-well is NW} 40 -420 0 0 0.18 0.18 {}
T {W=4 L=16, the diode side of the load, in NW} 540 -350 0 0 0.18 0.18 {}
T {W=1 L=8, 8 um2 in weak inversion: about
30 fF of gate at X and 2 mV sigma for the
pair. Narrower devices match worse in this
PDK, and wider ones lift the tail too high
for YS at 0.6 V} 40 -190 0 0 0.18 0.18 {}
T {W=1 L=8, the Y side of the pair} 540 -110 0 0 0.18 0.18 {}
T {Tail current} -420 60 0 0 0.25 0.25 {}
T {8 p units in series from VBP act as one
of L=32 and carry about 0.3 uA} 40 190 0 0 0.18 0.18 {}
T {8 n units in parallel, about 37 nA each} 540 210 0 0 0.18 0.18 {}
T {3 n units in series, so the tail is about
14 nA (2.5 uA / 192) and Gm about 170 nS} 1040 190 0 0 0.18 0.18 {}
T {Integrating capacitor} 960 -480 0 0 0.25 0.25 {}
T {16 units W=25 L=25, 20.6 pF from YS to Y,
because the PDK draws one MIM up to 30 um. A and B
couple into YS through the followers' gates, and
this capacitance holds that share of the loop gain
near 0.1.
Tied to Y, YS starts near Y at power-up, and
Gm / (2 pi C) puts the loop's unity gain
near 1.2 kHz} 1040 -420 0 0 0.18 0.18 {}
T {Well of the devices on YS} 1560 -480 0 0 0.25 0.25 {}
T {W=1 L=4 with its gate on VSS ties NW to VDD
once VDD passes one threshold} 1640 -420 0 0 0.18 0.18 {}
T {Y is held before VDD rises, so YS starts near
0.9 V with VDD at 0. A drain on YS in a well on
VDD would then conduct and pull YS down by up
to 170 mV. Every pfet with its drain on YS sits
in NW, which only charges a junction below YS
while VDD is low, and YS keeps its charge.} 1640 -200 0 0 0.18 0.18 {}
T {Boost} -420 560 0 0 0.25 0.25 {}
T {A second pair is compared side by side with 5/9 of its tail. Below about 14 mV
of |X - Y| each share source carries the whole drain current, in triode, and
the catch diodes are off, so the boost adds no Gm and no offset at balance.
Beyond it the excess on the leading side is mirrored 5 times into YS, up to
about 1 uA. After power-up MIRROR needs about 50 us to come down, and the
main pair cannot source current until then, so the boost holds X - Y at the
edge of its dead zone meanwhile.} 1540 600 0 0 0.18 0.18 {}
T {W=2 L=16, about 240 nA into BX. Strong
inversion holds each share within 1 %,
so the dead zone keeps its width} 40 660 0 0 0.18 0.18 {}
T {W=2 L=16, the same share into BY} 540 690 0 0 0.18 0.18 {}
T {W=2 L=16, the diode of the share,
fed by the 9-unit stack} 1040 690 0 0 0.18 0.18 {}
T {W=1 L=2, takes only what the pair
draws beyond its share. Its match
does not matter, so it is small to
keep BX fast} 40 900 0 0 0.18 0.18 {}
T {W=1 L=2, the same on the Y side} 540 930 0 0 0.18 0.18 {}
T {5 units, 5 times the X excess} 1040 930 0 0 0.18 0.18 {}
T {5 units in NW, 5 times the Y
excess into YS} 1540 910 0 0 0.18 0.18 {}
T {W=4 L=2, 8 um2 deep in weak inversion.
It adds about 27 fF behind Mfilter and
2 mV sigma to the dead zone's centre} 40 1140 0 0 0.18 0.18 {}
T {W=4 L=2, the Y side of the boost pair} 540 1170 0 0 0.18 0.18 {}
T {W=1 L=2, turns the X excess} 1040 1170 0 0 0.18 0.18 {}
T {W=1 L=2, sinks it from YS} 1540 1170 0 0 0.18 0.18 {}
T {W=0.42 L=2 with its gate on VDD, about
0.1 to 0.7 MOhm. It hides the boost gate
from X above some 10 MHz, where Re(Z_X)
has its least value} 2040 1140 0 0 0.18 0.18 {}
T {5 n units in series from VBN,
about 0.44 uA of boost tail} 40 1410 0 0 0.18 0.18 {}
T {9 n units in series from VBN, about
0.24 uA, so the share tracks the tail} 540 1410 0 0 0.18 0.18 {}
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
C {lab_pin.sym} 20 -300 0 1 {name=l3 sig_type=std_logic lab=NW}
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
C {lab_pin.sym} 520 -300 0 1 {name=l7 sig_type=std_logic lab=NW}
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
C {lab_pin.sym} 20 -30 0 1 {name=l12 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 -60 0 1 {name=l11 sig_type=std_logic lab=VSS}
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
C {lab_pin.sym} 20 290 0 1 {name=l20 sig_type=std_logic lab=SOURCE[1:7],DIODE}
C {lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=VDD,SOURCE[1:7]}
C {lab_pin.sym} 20 260 0 1 {name=l19 sig_type=std_logic lab=VDD}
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
C {lab_pin.sym} 520 290 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 260 0 1 {name=l23 sig_type=std_logic lab=VSS}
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
C {lab_pin.sym} 1020 290 0 1 {name=l28 sig_type=std_logic lab=SINK[1:2],VSS}
C {lab_pin.sym} 1020 260 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=Cint[1:16]
model=cap_mim_m3_1
W=25
L=25
MF=1
spiceprefix=X
}
C {lab_pin.sym} 1000 -330 0 1 {name=l29 sig_type=std_logic lab=YS}
C {lab_pin.sym} 1000 -270 0 1 {name=l30 sig_type=std_logic lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=Mwell
W=1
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
C {lab_pin.sym} 1620 -270 0 1 {name=l34 sig_type=std_logic lab=NW}
C {lab_pin.sym} 1580 -300 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -330 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=Mshare_x
W=2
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
C {lab_pin.sym} 20 790 0 1 {name=l38 sig_type=std_logic lab=BX}
C {lab_pin.sym} 20 730 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 760 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 760 0 0 {name=Mshare_y
W=2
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
C {lab_pin.sym} 520 790 0 1 {name=l42 sig_type=std_logic lab=BY}
C {lab_pin.sym} 520 730 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 760 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 760 0 0 {name=Mshare
W=2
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
C {lab_pin.sym} 1020 790 0 1 {name=l46 sig_type=std_logic lab=SHARE}
C {lab_pin.sym} 1020 730 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 760 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=Mcatch_x
W=1
L=2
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
C {lab_pin.sym} 20 970 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=Mcatch_y
W=1
L=2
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
C {lab_pin.sym} 520 970 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1000 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=Mpush[1:5]
W=1
L=2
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
C {lab_pin.sym} 980 1000 0 0 {name=l56 sig_type=std_logic lab=BX}
C {lab_pin.sym} 1020 970 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1000 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=Mup[1:5]
W=1
L=2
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
C {lab_pin.sym} 1480 1000 0 0 {name=l60 sig_type=std_logic lab=BY}
C {lab_pin.sym} 1520 970 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1000 0 1 {name=l61 sig_type=std_logic lab=NW}
C {sky130_fd_pr/nfet_01v8.sym} 0 1240 0 0 {name=Mboost_x
W=4
L=2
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
C {lab_pin.sym} 20 1210 0 1 {name=l63 sig_type=std_logic lab=BX}
C {lab_pin.sym} -20 1240 0 0 {name=l64 sig_type=std_logic lab=XB}
C {lab_pin.sym} 20 1270 0 1 {name=l66 sig_type=std_logic lab=BTAIL}
C {lab_pin.sym} 20 1240 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1240 0 0 {name=Mboost_y
W=4
L=2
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
C {lab_pin.sym} 520 1210 0 1 {name=l67 sig_type=std_logic lab=BY}
C {lab_pin.sym} 480 1240 0 0 {name=l68 sig_type=std_logic lab=Y}
C {lab_pin.sym} 520 1240 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1240 0 0 {name=Mdown_diode
W=1
L=2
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
C {lab_pin.sym} 1020 1210 0 1 {name=l71 sig_type=std_logic lab=DOWN}
C {lab_pin.sym} 1020 1270 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1240 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1240 0 0 {name=Mdown
W=1
L=2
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
C {lab_pin.sym} 1520 1210 0 1 {name=l75 sig_type=std_logic lab=YS}
C {lab_pin.sym} 1520 1270 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1240 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1240 0 0 {name=Mfilter
W=0.42
L=2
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
C {lab_pin.sym} 2020 1210 0 1 {name=l79 sig_type=std_logic lab=X}
C {lab_pin.sym} 1980 1240 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1270 0 1 {name=l82 sig_type=std_logic lab=XB}
C {lab_pin.sym} 2020 1240 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1480 0 0 {name=Mboost_tail[1:5]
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
C {lab_pin.sym} 20 1450 0 1 {name=l83 sig_type=std_logic lab=BOOST_ON,BOOST[1:4]}
C {lab_pin.sym} -20 1480 0 0 {name=l84 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1510 0 1 {name=l86 sig_type=std_logic lab=BOOST[1:4],VSS}
C {lab_pin.sym} 20 1480 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1480 0 0 {name=Mshare_sink[1:9]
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
C {lab_pin.sym} 520 1450 0 1 {name=l87 sig_type=std_logic lab=SHARE,SHARE_SINK[1:8]}
C {lab_pin.sym} 480 1480 0 0 {name=l88 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 520 1510 0 1 {name=l90 sig_type=std_logic lab=SHARE_SINK[1:8],VSS}
C {lab_pin.sym} 520 1480 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {Boost timer} -420 1600 0 0 0.25 0.25 {}
T {The boost acts only for about 30 us after the supply ramp. TIMER starts
at VDD through Ctimer and is pulled down by a copy of the main tail, and
Mboost_switch opens the boost tail once TIMER falls below about 0.9 V.
An overload then moves YS only through the main pair, at 0.7 mV/us, where the
boost would move it at about 50 mV/us. TIMER follows VDD down when the
supply falls, so the next ramp restarts it.} -420 1640 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1840 0 0 {name=Mboost_switch
W=1
L=1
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
C {lab_pin.sym} 20 1810 0 1 {name=l91 sig_type=std_logic lab=BTAIL}
C {lab_pin.sym} -20 1840 0 0 {name=l92 sig_type=std_logic lab=TIMER}
C {lab_pin.sym} 20 1870 0 1 {name=l94 sig_type=std_logic lab=BOOST_ON}
C {lab_pin.sym} 20 1840 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {W=1 L=1 in series with the boost tail,
only a switch} 40 1780 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1840 0 0 {name=Mtimer[1:3]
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
C {lab_pin.sym} 520 1810 0 1 {name=l95 sig_type=std_logic lab=TIMER,TIMER_SINK[1:2]}
C {lab_pin.sym} 480 1840 0 0 {name=l96 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 520 1870 0 1 {name=l98 sig_type=std_logic lab=TIMER_SINK[1:2],VSS}
C {lab_pin.sym} 520 1840 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {3 n units in series as in the main
tail, about 13 nA} 540 1780 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1840 0 0 {name=Ctimer
model=cap_mim_m3_1
W=15
L=15
MF=1
spiceprefix=X
}
C {lab_pin.sym} 1000 1810 0 1 {name=l99 sig_type=std_logic lab=TIMER}
C {lab_pin.sym} 1000 1870 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {W=15 L=15, about 0.5 pF. 0.5 pF times the
0.9 V that TIMER falls over 13 nA is about
30 us, twice the slowest boost settling} 1040 1780 0 0 0.18 0.18 {}
