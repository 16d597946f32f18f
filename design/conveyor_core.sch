v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -790 20 -690 {lab=N1M}
N 340 -790 340 -690 {lab=P1M}
N 660 -790 660 -690 {lab=N2M}
N 980 -790 980 -690 {lab=P2M}
N -20 -820 -20 -660 {lab=YS}
N 300 -820 300 -660 {lab=YS}
N 620 -820 620 -660 {lab=B}
N 940 -820 940 -660 {lab=A}
N 20 -660 40 -660 {lab=A}
N 40 -660 40 -630 {lab=A}
N 20 -630 40 -630 {lab=A}
N 340 -820 360 -820 {lab=B}
N 360 -850 360 -820 {lab=B}
N 340 -850 360 -850 {lab=B}
N 660 -660 680 -660 {lab=X}
N 680 -660 680 -630 {lab=X}
N 660 -630 680 -630 {lab=X}
N 980 -820 1000 -820 {lab=X}
N 1000 -850 1000 -820 {lab=X}
N 980 -850 1000 -850 {lab=X}
N 1280 -820 1280 -790 {lab=DN1}
N 1280 -790 1320 -790 {lab=DN1}
N 1280 -690 1280 -660 {lab=DP1}
N 1280 -690 1320 -690 {lab=DP1}
N 20 -330 20 -230 {lab=GAN}
N -20 -230 -20 -200 {lab=GAN}
N -20 -230 20 -230 {lab=GAN}
N 20 -230 260 -230 {lab=GAN}
N 260 -230 260 -200 {lab=GAN}
N 260 -200 300 -200 {lab=GAN}
N 660 -330 660 -230 {lab=GBP}
N 620 -360 620 -330 {lab=GBP}
N 620 -330 660 -330 {lab=GBP}
N 660 -330 900 -330 {lab=GBP}
N 900 -330 900 -200 {lab=GBP}
N 900 -200 940 -200 {lab=GBP}
N 20 90 20 190 {lab=DNI}
N 340 90 340 190 {lab=DNZ}
N -20 220 -20 280 {lab=GN}
N -20 280 300 280 {lab=GN}
N 300 280 620 280 {lab=GN}
N 620 220 620 280 {lab=GN}
N 300 220 300 280 {lab=GN}
N 1020 90 1020 190 {lab=DPI}
N 1340 90 1340 190 {lab=DPZ}
N 980 0 980 60 {lab=GP}
N 980 0 1300 0 {lab=GP}
N 1300 0 1620 0 {lab=GP}
N 1620 0 1620 60 {lab=GP}
N 1300 0 1300 60 {lab=GP}
N 20 510 20 530 {lab=GN}
N 20 530 240 530 {lab=GN}
N 240 430 240 530 {lab=GN}
N 240 430 340 430 {lab=GN}
N 340 430 340 450 {lab=GN}
N 20 480 40 480 {lab=GN}
N 40 480 40 510 {lab=GN}
N 20 510 40 510 {lab=GN}
N 640 510 640 590 {lab=LN}
N 2020 90 2020 190 {lab=GP}
N 2400 90 2400 190 {lab=LEAD_P}
T {==============================================================================
conveyor_core.sch    Class AB translinear conveyor with current feedback
==============================================================================} -420 -1180 0 0 0.3 0.3 {}
C {iopin.sym} -380 -1100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -1080 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -1100 0 0 {name=p3 lab=X}
C {ipin.sym} -300 -1080 0 0 {name=p4 lab=YS}
C {ipin.sym} -220 -1100 0 0 {name=p5 lab=VBN}
C {ipin.sym} -220 -1080 0 0 {name=p6 lab=VBP}
C {ipin.sym} -140 -1100 0 0 {name=p7 lab=VCN}
C {ipin.sym} -140 -1080 0 0 {name=p8 lab=VCP}
C {iopin.sym} -60 -1100 0 0 {name=p9 lab=FN}
C {iopin.sym} -60 -1080 0 0 {name=p10 lab=FP}
C {iopin.sym} 20 -1100 0 0 {name=p11 lab=MN}
C {iopin.sym} 20 -1080 0 0 {name=p12 lab=MP}
C {opin.sym} 100 -1100 0 0 {name=p13 lab=Z}
T {Translinear loop} -420 -1000 0 0 0.25 0.25 {}
T {Each loop device is a composite of a lower device and a stacked upper device on the same gate.
The upper device holds the lower one at a few tens of mV of drain voltage, so the drain voltages
of the followers and of the output devices no longer set the ratio I_q / I_1 through DIBL, and
the fold sees a high output resistance. Bodies of Mn1 and Mn2 sit in isolated p-wells on A and X.} -420 -970 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -820 0 0 {name=Mn1c
W=140
L=0.5
nf=14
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
C {lab_pin.sym} 20 -850 0 1 {name=l1 sig_type=std_logic lab=DN1}
C {lab_pin.sym} -20 -820 0 0 {name=l2 sig_type=std_logic lab=YS}
C {lab_pin.sym} 20 -820 0 1 {name=l3 sig_type=std_logic lab=A}
T {upper device of Mn1, same size} 40 -880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -660 0 0 {name=Mn1
W=140
L=0.5
nf=14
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
C {lab_pin.sym} 20 -690 0 1 {name=l5 sig_type=std_logic lab=N1M}
C {lab_pin.sym} 20 -630 0 1 {name=l8 sig_type=std_logic lab=A}
T {W=140 L=0.5 in 14 fingers, moderate
inversion at 27 uA. The size is a trade of
matching against the coupling of A into YS} 40 -720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -820 0 0 {name=Mp1
W=200
L=0.5
nf=20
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
C {lab_pin.sym} 300 -820 0 0 {name=l10 sig_type=std_logic lab=YS}
C {lab_pin.sym} 340 -850 0 1 {name=l9 sig_type=std_logic lab=B}
T {W=200 L=0.5 in 20 fingers. A wider pfet
gains little gm/I and loads X and YS} 360 -880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -660 0 0 {name=Mp1c
W=200
L=0.35
nf=20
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
C {lab_pin.sym} 340 -630 0 1 {name=l16 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 340 -690 0 1 {name=l13 sig_type=std_logic lab=P1M}
C {lab_pin.sym} 340 -660 0 1 {name=l15 sig_type=std_logic lab=B}
T {upper device of Mp1 at L=0.35, whose
lower threshold holds Mp1 near 0.1 V} 360 -720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -820 0 0 {name=Mn2c
W=130
L=0.5
nf=13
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
C {lab_pin.sym} 660 -850 0 1 {name=l17 sig_type=std_logic lab=FN}
C {lab_pin.sym} 620 -820 0 0 {name=l18 sig_type=std_logic lab=B}
C {lab_pin.sym} 660 -820 0 1 {name=l19 sig_type=std_logic lab=X}
T {upper device of Mn2} 680 -880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -660 0 0 {name=Mn2
W=130
L=0.5
nf=13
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
C {lab_pin.sym} 660 -690 0 1 {name=l21 sig_type=std_logic lab=N2M}
C {lab_pin.sym} 660 -630 0 1 {name=l24 sig_type=std_logic lab=X}
T {13 of Mn1's 14 fingers. With Mp2's 18 of 20
the ratio r, near 0.92, sets I_q against I_1
and, with k, the loop gain. Kept small because
the gate-to-body capacitance at X sets Re(Z_X) at 1 GHz} 680 -720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -820 0 0 {name=Mp2
W=180
L=0.5
nf=18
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
C {lab_pin.sym} 940 -820 0 0 {name=l26 sig_type=std_logic lab=A}
C {lab_pin.sym} 980 -850 0 1 {name=l25 sig_type=std_logic lab=X}
T {18 of Mp1's 20 fingers} 1000 -880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -660 0 0 {name=Mp2c
W=180
L=0.35
nf=18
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
C {lab_pin.sym} 980 -630 0 1 {name=l32 sig_type=std_logic lab=FP}
C {lab_pin.sym} 980 -690 0 1 {name=l29 sig_type=std_logic lab=P2M}
C {lab_pin.sym} 980 -660 0 1 {name=l31 sig_type=std_logic lab=X}
T {upper device of Mp2} 1000 -720 0 0 0.15 0.15 {}
T {Follower drain levels} 1260 -1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -820 0 0 {name=Mdiode_dn1
W=2
L=0.5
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
C {lab_pin.sym} 1320 -790 0 1 {name=l36 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 1320 -850 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -820 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {W=2 L=0.5 diode, about 0.85 V at 27 uA, puts
Mn1's composite near the drain voltage of
Mn2's, which the fold sets} 1340 -880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -660 0 0 {name=Mdiode_dp1
W=2
L=0.5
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
C {lab_pin.sym} 1320 -690 0 1 {name=l37 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 1320 -630 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -660 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {W=2 L=0.5 diode, about 0.85 V, the same
for Mp1 against Mp2} 1340 -720 0 0 0.15 0.15 {}
T {Follower bias at A and B} -420 -520 0 0 0.25 0.25 {}
T {Twelve sinks at A and twelve sources at B carry I_1 less the feedback DC k (I_F - I_q). They run from
their own low-density diodes so that every device at A and B keeps Vdsat near 0.1 V. I_1 of 34 uA
holds R0 near 1.0 kOhm at 85 C, where |Z_X| at 1 MHz is set.} -420 -490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=Mfeed_gan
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
C {lab_pin.sym} -20 -360 0 0 {name=l42 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -390 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -360 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {one p unit, 2.5 uA} 40 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Mdiode_gan
W=16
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
C {lab_pin.sym} 20 -230 0 1 {name=l45 sig_type=std_logic lab=GAN}
C {lab_pin.sym} 20 -170 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {W=16 L=8, four times the n unit's width,
so the sinks at A sit near 0.1 V of Vdsat} 40 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -200 0 0 {name=Mbias_a[1:12]
W=16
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
C {lab_pin.sym} 340 -230 0 1 {name=l49 sig_type=std_logic lab=A}
C {lab_pin.sym} 340 -170 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -200 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {10 units, 25 uA} 360 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -200 0 0 {name=Mfeed_gbp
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
C {lab_pin.sym} 620 -200 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 660 -170 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -200 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {one n unit, 2.5 uA} 680 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -360 0 0 {name=Mdiode_gbp
W=16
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
C {lab_pin.sym} 660 -330 0 1 {name=l60 sig_type=std_logic lab=GBP}
C {lab_pin.sym} 660 -390 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -360 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {W=16 L=4, four times the p unit's width} 680 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -200 0 0 {name=Mbias_b[1:12]
W=16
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
C {lab_pin.sym} 980 -170 0 1 {name=l64 sig_type=std_logic lab=B}
C {lab_pin.sym} 980 -230 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -200 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {10 units, 25 uA} 1000 -260 0 0 0.15 0.15 {}
T {N mirror} -420 -60 0 0 0.25 0.25 {}
T {P mirror} 660 -60 0 0 0.25 0.25 {}
T {The units of each mirror share one gate line, driven by a follower. The feedback units give k = 19/20,
which with r near 0.92 and the coupling of A and B into YS sets the loop gain near 0.89.} -420 -30 0 0 0.15 0.15 {}
T {The N input stack is not diode-connected. Mfollow_n senses MN and drives GN, the gate line of the
input, Z and feedback units, so the gate area no longer sets the mirror pole. The local loop through
the follower and the input stack is compensated by the lead network on MN.} -420 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=Mcas_n_in
W=2
L=0.5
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
C {lab_pin.sym} 20 30 0 1 {name=l65 sig_type=std_logic lab=MN}
C {lab_pin.sym} -20 60 0 0 {name=l66 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 60 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {W=2 L=0.5, VCN puts DNI near A so that
input and feedback units see similar Vds} 40 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 60 0 0 {name=Mcas_n_z
W=2
L=0.5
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
C {lab_pin.sym} 340 30 0 1 {name=l69 sig_type=std_logic lab=Z}
C {lab_pin.sym} 300 60 0 0 {name=l70 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 340 60 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {W=2 L=0.5, Z-side twin of the input cascode} 360 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=Mn_in[1:20]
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
C {lab_pin.sym} 20 190 0 1 {name=l73 sig_type=std_logic lab=DNI}
C {lab_pin.sym} -20 220 0 0 {name=l74 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 250 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {20 units W=1 L=2, four times the old area so that
the Z ratio and k match better. The old W/L keeps
GN and the current density where they were} 40 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=Mn_z[1:20]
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
C {lab_pin.sym} 340 190 0 1 {name=l77 sig_type=std_logic lab=DNZ}
C {lab_pin.sym} 340 250 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 220 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {20 units: Z ratio 1} 360 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=Mn_fb[1:19]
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
C {lab_pin.sym} 660 190 0 1 {name=l81 sig_type=std_logic lab=A}
C {lab_pin.sym} 660 250 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 220 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {19 units: k = 19/20} 680 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 60 0 0 {name=Mp_in[1:20]
W=2
L=1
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
C {lab_pin.sym} 980 60 0 0 {name=l86 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1020 30 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 60 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {20 units W=2 L=1, four times the old unit area for the
Z ratio and k. L=1 keeps the channel charge delay near 0.8 ns,
where W=1 L=2 took 1.2 ns and cost the local loop 10 deg} 1040 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 60 0 0 {name=Mp_z[1:20]
W=2
L=1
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
C {lab_pin.sym} 1340 30 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 60 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {20 units: Z ratio 1} 1360 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 60 0 0 {name=Mp_fb[1:19]
W=2
L=1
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
C {lab_pin.sym} 1660 90 0 1 {name=l96 sig_type=std_logic lab=B}
C {lab_pin.sym} 1660 30 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 60 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {19 units: k = 19/20. With 18 the loop
gain fell to 0.87 and R_X at ss, 1.71 V,
85 C rose to 182 Ohm} 1680 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 220 0 0 {name=Mcas_p_in
W=4
L=0.5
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
C {lab_pin.sym} 1020 250 0 1 {name=l100 sig_type=std_logic lab=MP}
C {lab_pin.sym} 980 220 0 0 {name=l98 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1020 190 0 1 {name=l97 sig_type=std_logic lab=DPI}
C {lab_pin.sym} 1020 220 0 1 {name=l99 sig_type=std_logic lab=VDD}
T {W=4 L=0.5. VCP holds DPI near VDD - 0.27 V
at every corner. Drain on MP only} 1040 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 220 0 0 {name=Mcas_p_z
W=4
L=0.5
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
C {lab_pin.sym} 1340 250 0 1 {name=l104 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1300 220 0 0 {name=l102 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1340 190 0 1 {name=l101 sig_type=std_logic lab=DPZ}
C {lab_pin.sym} 1340 220 0 1 {name=l103 sig_type=std_logic lab=VDD}
T {W=4 L=0.5, Z-side twin} 1360 160 0 0 0.15 0.15 {}
T {N mirror gate buffer} -420 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=Mfollow_n
W=30
L=0.25
nf=3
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
C {lab_pin.sym} 20 450 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l114 sig_type=std_logic lab=MN}
C {lab_pin.sym} 20 510 0 1 {name=l116 sig_type=std_logic lab=GN}
T {W=30 L=0.25 in 3 fingers, weak inversion at 15 uA.
Its whole gate capacitance, gate to body included, hangs
between MN and GN. At W=80 L=0.5 it took the loop to 34 deg
at ss_cold, and a smaller one raises Vgs and MN, which
VFP makes room for. Body on GN in its own p-well} 40 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 480 0 0 {name=Mbias_gn[1:6]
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
C {lab_pin.sym} 300 480 0 0 {name=l118 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 340 510 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 480 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {6 n units, 15 uA, which holds the supply
at 200 uA with both followers} 360 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 480 2 0 {name=Rlead_n
L=8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 450 0 1 {name=l123 sig_type=std_logic lab=MN}
C {lab_pin.sym} 660 480 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 620 0 0 {name=Clead_n model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 590 0 1 {name=l124 sig_type=std_logic lab=LN}
C {lab_pin.sym} 640 650 0 1 {name=l125 sig_type=std_logic lab=VSS}
T {About 8 k in series with 0.45 pF, zero near 44 MHz. The follower
pole and the drain charge of the L=2 input units each cost about
28 deg at the crossover, and the zero buys it back. C and gm of
the input array set the mirror delay. C is sized on the extracted
core, whose wiring adds about 45 fF at DNI and 140 fF at GN, for
at least 60 deg at every corner with a 15 uA follower} 680 420 0 0 0.15 0.15 {}
T {Cascode bias decoupling} 1700 -1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -840 0 0 {name=Mdecouple_vcn
W=6
L=10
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
C {lab_pin.sym} 1760 -870 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -840 0 0 {name=l106 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1760 -810 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 -840 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -840 0 0 {name=Mdecouple_vcp
W=6
L=10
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
C {lab_pin.sym} 2020 -810 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -840 0 0 {name=l110 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2020 -870 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -840 0 1 {name=l111 sig_type=std_logic lab=VDD}
T {W=6 L=10, about 0.5 pF each. Z's swing couples into the
shared cascode gates, and without these the loop peaks
near 5 MHz and Re(Z_X) dips.} 1740 -740 0 0 0.15 0.15 {}
T {P mirror gate buffer} 1960 -60 0 0 0.25 0.25 {}
T {The input stack drives MP only. A follower drives the shared gate line GP from MP,
so the gate charge of the 59 units comes from its own bias and not from the input current.} 1960 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 60 0 0 {name=Mfollow_p
W=20
L=0.6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 2020 30 0 1 {name=lp1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 60 0 0 {name=lp2 sig_type=std_logic lab=MP}
C {lab_pin.sym} 2020 90 0 1 {name=lp4 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2020 60 0 1 {name=lp3 sig_type=std_logic lab=VSS}
T {W=20 L=0.6 in 2 fingers, native, body on VSS.
Its Vgs near 0 to 0.2 V keeps MP low enough for the input unit
and its cascode at fs, 1.71 V, 85 C, where an LVT follower
at 0.52 V put the cascode 0.12 V into triode} 2040 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 220 0 0 {name=Msink_gp[1:10]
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
C {lab_pin.sym} 1980 220 0 0 {name=lp6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2020 250 0 1 {name=lp8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 220 0 1 {name=lp7 sig_type=std_logic lab=VSS}
T {10 n units, 25 uA. At 20 uA the GP pole
of about 0.5 pF of unit gates cost 5 deg of margin} 2040 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 60 0 0 {name=Rlead_p
L=7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2400 30 0 1 {name=lp9 sig_type=std_logic lab=MP}
C {lab_pin.sym} 2380 60 0 0 {name=lp11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 220 0 0 {name=Clead_p model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 190 0 1 {name=lp12 sig_type=std_logic lab=LEAD_P}
C {lab_pin.sym} 2400 250 0 1 {name=lp13 sig_type=std_logic lab=VDD}
T {L=7 at W=0.35, about 8 kOhm. Its zero near
55 MHz offsets the channel charge delay of
the input units and the pole at DPI. A larger value
lifts the loop gain above the zero at high I_M} 2440 20 0 0 0.15 0.15 {}
T {W=13 L=13, about 0.34 pF. It sets the mirror
delay, C / gm of the input array, and is sized on the
extracted core for 60 deg at every corner and crossing
with a 25 uA follower. Returned to VDD, which GP follows} 2440 180 0 0 0.15 0.15 {}
