v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
conveyor_core.sch    Class AB translinear conveyor with current feedback
==============================================================================} -420 -760 0 0 0.3 0.3 {}
T {Translinear loop} -420 -560 0 0 0.25 0.25 {}
T {Follower bias at A and B} -420 -300 0 0 0.25 0.25 {}
T {N mirror} -420 -80 0 0 0.25 0.25 {}
T {P mirror} 660 -80 0 0 0.25 0.25 {}
T {Estimated wire loads} 1260 -560 0 0 0.25 0.25 {}
T {Cascode bias decoupling} 1260 -80 0 0 0.25 0.25 {}
T {W=6 L=10, about 0.5 pF each. Z's swing couples into
the shared cascode gates, and without these the
loop peaks near 5 MHz and Re(Z_X) dips.} 1340 20 0 0 0.15 0.15 {}
T {Bodies of Mn1 and Mn2 go to their own sources, in isolated p-wells,
so that A near 0.45 V and X at 0.9 V see no body effect.} -420 -520 0 0 0.18 0.18 {}
T {W=140 L=0.5 nf=14, low density so that
A stays near 0.45 V, 70 um2 for matching} 40 -470 0 0 0.15 0.15 {}
T {W=120 L=0.5 nf=12, wide and short so that
Vsg stays near 0.6 V at ss_cold, 60 um2} 240 -470 0 0 0.15 0.15 {}
T {W=200 L=0.5 nf=20, 1.43 x Mn1 so that
I_q meets I_1 against Mn1's larger Vds} 440 -470 0 0 0.15 0.15 {}
T {W=168 L=0.5 nf=16, 1.40 x Mp1, the last
trim of the loop gain (R_X about 120 ohm)} 640 -470 0 0 0.15 0.15 {}
T {4 n units: sinks I_1 less the feedback DC,
which takes the place of a separate cancelling source} 40 -250 0 0 0.15 0.15 {}
T {4 p units: the same at B} 240 -250 0 0 0.15 0.15 {}
T {W=2 L=0.5, VCN puts DNI near A so that
input and feedback units see the same Vds} 40 -20 0 0 0.15 0.15 {}
T {W=2 L=0.5, Z-side twin of the input cascode} 240 -20 0 0 0.15 0.15 {}
T {14 units W=0.5 L=1: 0.5 um2 each keeps
the gate bus near 0.3 pF for a 50 MHz pole} 40 130 0 0 0.15 0.15 {}
T {14 units: Z ratio 1} 240 130 0 0 0.15 0.15 {}
T {15 units: k = 15/14, which the drain
conductance of Mn2 and Mp2 brings to
an effective 0.95} 440 130 0 0 0.15 0.15 {}
T {14 units W=0.5 L=1, as the N mirror} 740 40 0 0 0.15 0.15 {}
T {14 units: Z ratio 1} 940 40 0 0 0.15 0.15 {}
T {15 units: k = 15/14} 1140 40 0 0 0.15 0.15 {}
T {W=4 L=0.5, VCP puts DPI near B} 740 190 0 0 0.15 0.15 {}
T {W=4 L=0.5, Z-side twin} 940 190 0 0 0.15 0.15 {}
C {iopin.sym} -380 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -680 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -700 0 0 {name=p3 lab=X}
C {ipin.sym} -300 -680 0 0 {name=p4 lab=Y}
C {ipin.sym} -220 -700 0 0 {name=p5 lab=VBN}
C {ipin.sym} -220 -680 0 0 {name=p6 lab=VBP}
C {ipin.sym} -140 -700 0 0 {name=p7 lab=VCN}
C {ipin.sym} -140 -680 0 0 {name=p8 lab=VCP}
C {iopin.sym} -60 -700 0 0 {name=p9 lab=FN}
C {iopin.sym} -60 -680 0 0 {name=p10 lab=FP}
C {iopin.sym} 20 -700 0 0 {name=p11 lab=MN}
C {iopin.sym} 20 -680 0 0 {name=p12 lab=MP}
C {opin.sym} 100 -700 0 0 {name=p13 lab=Z}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=Mn1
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
C {lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 -400 0 1 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -370 0 1 {name=l4 sig_type=std_logic lab=A}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=Mp1
W=120
L=0.5
nf=12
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
C {lab_pin.sym} 220 -430 0 1 {name=l5 sig_type=std_logic lab=B}
C {lab_pin.sym} 180 -400 0 0 {name=l6 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 -400 0 1 {name=l7 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 -370 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -400 0 0 {name=Mn2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -430 0 1 {name=l9 sig_type=std_logic lab=FN}
C {lab_pin.sym} 380 -400 0 0 {name=l10 sig_type=std_logic lab=B}
C {lab_pin.sym} 420 -400 0 1 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 -370 0 1 {name=l12 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=Mp2
W=168
L=0.5
nf=16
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
C {lab_pin.sym} 620 -430 0 1 {name=l13 sig_type=std_logic lab=X}
C {lab_pin.sym} 580 -400 0 0 {name=l14 sig_type=std_logic lab=A}
C {lab_pin.sym} 620 -400 0 1 {name=l15 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 -370 0 1 {name=l16 sig_type=std_logic lab=FP}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Mbias_a[1:4]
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
C {lab_pin.sym} 20 -230 0 1 {name=l17 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 -200 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -200 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -170 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=Mbias_b[1:4]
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
C {lab_pin.sym} 220 -230 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 -200 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -170 0 1 {name=l24 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mcas_n_in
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
C {lab_pin.sym} 20 -30 0 1 {name=l25 sig_type=std_logic lab=MN}
C {lab_pin.sym} -20 0 0 0 {name=l26 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 0 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l28 sig_type=std_logic lab=DNI}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mcas_n_z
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
C {lab_pin.sym} 220 -30 0 1 {name=l29 sig_type=std_logic lab=Z}
C {lab_pin.sym} 180 0 0 0 {name=l30 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 220 0 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 30 0 1 {name=l32 sig_type=std_logic lab=DNZ}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Mn_in[1:14]
W=0.5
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
C {lab_pin.sym} 20 120 0 1 {name=l33 sig_type=std_logic lab=DNI}
C {lab_pin.sym} -20 150 0 0 {name=l34 sig_type=std_logic lab=MN}
C {lab_pin.sym} 20 150 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 180 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=Mn_z[1:14]
W=0.5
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
C {lab_pin.sym} 220 120 0 1 {name=l37 sig_type=std_logic lab=DNZ}
C {lab_pin.sym} 180 150 0 0 {name=l38 sig_type=std_logic lab=MN}
C {lab_pin.sym} 220 150 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 180 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=Mn_fb[1:15]
W=0.5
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
C {lab_pin.sym} 420 120 0 1 {name=l41 sig_type=std_logic lab=A}
C {lab_pin.sym} 380 150 0 0 {name=l42 sig_type=std_logic lab=MN}
C {lab_pin.sym} 420 150 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 180 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mp_in[1:14]
W=0.5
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
C {lab_pin.sym} 720 -30 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l46 sig_type=std_logic lab=MP}
C {lab_pin.sym} 720 0 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 30 0 1 {name=l48 sig_type=std_logic lab=DPI}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mp_z[1:14]
W=0.5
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
C {lab_pin.sym} 920 -30 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l50 sig_type=std_logic lab=MP}
C {lab_pin.sym} 920 0 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 30 0 1 {name=l52 sig_type=std_logic lab=DPZ}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=Mp_fb[1:15]
W=0.5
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
C {lab_pin.sym} 1120 -30 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=l54 sig_type=std_logic lab=MP}
C {lab_pin.sym} 1120 0 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 30 0 1 {name=l56 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 700 150 0 0 {name=Mcas_p_in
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
C {lab_pin.sym} 720 120 0 1 {name=l57 sig_type=std_logic lab=DPI}
C {lab_pin.sym} 680 150 0 0 {name=l58 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 720 150 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 180 0 1 {name=l60 sig_type=std_logic lab=MP}
C {sky130_fd_pr/pfet_01v8.sym} 900 150 0 0 {name=Mcas_p_z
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
C {lab_pin.sym} 920 120 0 1 {name=l61 sig_type=std_logic lab=DPZ}
C {lab_pin.sym} 880 150 0 0 {name=l62 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 920 150 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 180 0 1 {name=l64 sig_type=std_logic lab=Z}
C {capa.sym} 1300 -480 0 0 {name=Cwire_a value=10f}
C {lab_pin.sym} 1300 -510 0 0 {name=l65 sig_type=std_logic lab=A}
C {lab_pin.sym} 1300 -450 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {capa.sym} 1380 -480 0 0 {name=Cwire_b value=10f}
C {lab_pin.sym} 1380 -510 0 0 {name=l67 sig_type=std_logic lab=B}
C {lab_pin.sym} 1380 -450 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {capa.sym} 1460 -480 0 0 {name=Cwire_x value=10f}
C {lab_pin.sym} 1460 -510 0 0 {name=l69 sig_type=std_logic lab=X}
C {lab_pin.sym} 1460 -450 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {capa.sym} 1540 -480 0 0 {name=Cwire_mn value=15f}
C {lab_pin.sym} 1540 -510 0 0 {name=l71 sig_type=std_logic lab=MN}
C {lab_pin.sym} 1540 -450 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {capa.sym} 1620 -480 0 0 {name=Cwire_mp value=15f}
C {lab_pin.sym} 1620 -510 0 0 {name=l73 sig_type=std_logic lab=MP}
C {lab_pin.sym} 1620 -450 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 -380 0 0 {name=Cwire_dni value=2f}
C {lab_pin.sym} 1300 -410 0 0 {name=l75 sig_type=std_logic lab=DNI}
C {lab_pin.sym} 1300 -350 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {capa.sym} 1380 -380 0 0 {name=Cwire_dnz value=2f}
C {lab_pin.sym} 1380 -410 0 0 {name=l77 sig_type=std_logic lab=DNZ}
C {lab_pin.sym} 1380 -350 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {capa.sym} 1460 -380 0 0 {name=Cwire_dpi value=2f}
C {lab_pin.sym} 1460 -410 0 0 {name=l79 sig_type=std_logic lab=DPI}
C {lab_pin.sym} 1460 -350 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {capa.sym} 1540 -380 0 0 {name=Cwire_dpz value=2f}
C {lab_pin.sym} 1540 -410 0 0 {name=l81 sig_type=std_logic lab=DPZ}
C {lab_pin.sym} 1540 -350 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {capa.sym} 1620 -380 0 0 {name=Cwire_z value=2f}
C {lab_pin.sym} 1620 -410 0 0 {name=l83 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1620 -350 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {Gate buses of 43 units and the loop
gates get the larger estimates. All go
when the core is drawn and extracted.} 1300 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=Mdecouple_vcn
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
C {lab_pin.sym} 1320 -30 0 1 {name=ldna sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=ldnb sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1320 0 0 1 {name=ldnc sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 30 0 1 {name=ldnd sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 150 0 0 {name=Mdecouple_vcp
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
C {lab_pin.sym} 1320 120 0 1 {name=ldpa sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 150 0 0 {name=ldpb sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1320 150 0 1 {name=ldpc sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 180 0 1 {name=ldpd sig_type=std_logic lab=VDD}
