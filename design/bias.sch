v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
bias.sch    Unit currents and cascode gate voltages
==============================================================================} -420 -520 0 0 0.3 0.3 {}
T {Reference and unit mirrors} -420 -400 0 0 0.25 0.25 {}
T {Gates of the low-voltage cascodes} -420 -160 0 0 0.25 0.25 {}
T {Gates of the common-gate devices} -420 240 0 0 0.25 0.25 {}
T {W=4 L=8, the n unit. Four in parallel
take IREF at 2.5 uA each} 180 -360 0 0 0.18 0.18 {}
T {W=1 L=1 with its gate at VDD ties VBN
to the diode. It carries no DC current
and keeps IREF and VBN as two ports} 780 -360 0 0 0.18 0.18 {}
T {W=4 L=8, sixteen n units that draw
40 uA from the p diode} 1380 -360 0 0 0.18 0.18 {}
T {W=4 L=4, the p unit. Sixteen in parallel at
2.5 uA each halve its share of the fold offset.
A W=8 L=8 unit would sit 19 mV off the sources} 1980 -360 0 0 0.18 0.18 {}
T {W=4 L=4, one p unit} 180 -120 0 0 0.18 0.18 {}
T {W=0.7 L=12 puts VCN near 1.2 V. At this
overdrive VCN moves less than 20 mV over
corners, which keeps the n cascode
saturated at ff_hot} 180 40 0 0 0.18 0.18 {}
T {W=4 L=4, one p unit} 180 280 0 0 0.18 0.18 {}
T {W=4.63 L=0.5, the n common-gate device
scaled to 2.5 uA} 180 440 0 0 0.18 0.18 {}
T {W=0.42 L=4 in triode holds the replica
source near 0.37 V} 180 600 0 0 0.18 0.18 {}
T {W=0.5 L=1.5 in triode holds the replica
source near VDD - 0.35 V, which leaves MN
room under FN for the N gate follower} 780 280 0 0 0.18 0.18 {}
T {W=9.26 L=0.5, the p common-gate device
scaled to 2.5 uA} 780 440 0 0 0.18 0.18 {}
T {W=4 L=8, one n unit} 780 600 0 0 0.18 0.18 {}
C {iopin.sym} -380 -460 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -440 0 0 {name=p2 lab=VSS}
C {ipin.sym} -220 -460 0 0 {name=p3 lab=IREF}
C {opin.sym} -60 -460 0 0 {name=p4 lab=VBN}
C {opin.sym} -60 -440 0 0 {name=p5 lab=VBP}
C {opin.sym} 100 -460 0 0 {name=p6 lab=VCN}
C {opin.sym} 100 -440 0 0 {name=p7 lab=VCP}
C {opin.sym} 260 -460 0 0 {name=p8 lab=VFN}
C {opin.sym} 260 -440 0 0 {name=p9 lab=VFP}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=Mdiode_n[1:4]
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
C {lab_pin.sym} 20 -350 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 -320 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -320 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -290 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -320 0 0 {name=Mpass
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
C {lab_pin.sym} 620 -350 0 1 {name=l5 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 580 -320 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -320 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -290 0 1 {name=l8 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -320 0 0 {name=Mmirror_n[1:16]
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
C {lab_pin.sym} 1220 -350 0 1 {name=l9 sig_type=std_logic lab=MIRROR_N}
C {lab_pin.sym} 1180 -320 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 -320 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -290 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -320 0 0 {name=Mdiode_p[1:16]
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
C {lab_pin.sym} 1820 -350 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -320 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 -320 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -290 0 1 {name=l16 sig_type=std_logic lab=DIODE_P}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=Msource_vcn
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
C {lab_pin.sym} 20 -110 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -80 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -80 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -50 0 1 {name=l20 sig_type=std_logic lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=Mdiode_vcn
W=0.7
L=12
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
C {lab_pin.sym} 20 50 0 1 {name=l21 sig_type=std_logic lab=VCN}
C {lab_pin.sym} -20 80 0 0 {name=l22 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 80 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 110 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=Msource_vfn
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
C {lab_pin.sym} 20 290 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=l34 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 320 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 350 0 1 {name=l36 sig_type=std_logic lab=VFN}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=Mreplica_vfn
W=4.63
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
C {lab_pin.sym} 20 450 0 1 {name=l37 sig_type=std_logic lab=VFN}
C {lab_pin.sym} -20 480 0 0 {name=l38 sig_type=std_logic lab=VFN}
C {lab_pin.sym} 20 480 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 510 0 1 {name=l40 sig_type=std_logic lab=FP_REPLICA}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=Mtriode_vfn
W=0.42
L=4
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
C {lab_pin.sym} 20 610 0 1 {name=l41 sig_type=std_logic lab=FP_REPLICA}
C {lab_pin.sym} -20 640 0 0 {name=l42 sig_type=std_logic lab=VFN}
C {lab_pin.sym} 20 640 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 670 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=Mtriode_vfp
W=0.5
L=1.5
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
C {lab_pin.sym} 620 290 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 320 0 0 {name=l46 sig_type=std_logic lab=VFP}
C {lab_pin.sym} 620 320 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 350 0 1 {name=l48 sig_type=std_logic lab=FN_REPLICA}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=Mreplica_vfp
W=9.26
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
C {lab_pin.sym} 620 450 0 1 {name=l49 sig_type=std_logic lab=FN_REPLICA}
C {lab_pin.sym} 580 480 0 0 {name=l50 sig_type=std_logic lab=VFP}
C {lab_pin.sym} 620 480 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 510 0 1 {name=l52 sig_type=std_logic lab=VFP}
C {sky130_fd_pr/nfet_01v8.sym} 600 640 0 0 {name=Msink_vfp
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
C {lab_pin.sym} 620 610 0 1 {name=l53 sig_type=std_logic lab=VFP}
C {lab_pin.sym} 580 640 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 640 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 670 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -80 0 0 {name=Mcas_diode_p[1:16]
W=9.26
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
C {lab_pin.sym} 1820 -110 0 1 {name=lb14 sig_type=std_logic lab=DIODE_P}
C {lab_pin.sym} 1780 -80 0 0 {name=lb15 sig_type=std_logic lab=VFP}
C {lab_pin.sym} 1820 -80 0 1 {name=lb16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -50 0 1 {name=lb17 sig_type=std_logic lab=VBP}
T {W=9.26 L=0.5, one FN replica device per p unit.
On VFP it holds DIODE_P at the replica's FN level,
so the diode works at the Vsd of the fold sources} 1840 -40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -80 0 0 {name=Mclamp_n[1:16]
W=4.63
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
C {lab_pin.sym} 1220 -110 0 1 {name=lb18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1180 -80 0 0 {name=lb19 sig_type=std_logic lab=VFN}
C {lab_pin.sym} 1220 -80 0 1 {name=lb20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -50 0 1 {name=lb21 sig_type=std_logic lab=MIRROR_N}
T {W=4.63 L=0.5, one FP replica device per n unit.
On VFN it keeps MIRROR_N at or below the fold sinks' FP,
so the n mirror loses to Vds what Msink loses. When VBP
falls to FP at the cold corners it drops into triode} 1240 -40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -80 0 0 {name=Mtriode_vcp
W=0.5
L=1.3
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
C {lab_pin.sym} 620 -110 0 1 {name=lb22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -80 0 0 {name=lb23 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 620 -80 0 1 {name=lb24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -50 0 1 {name=lb25 sig_type=std_logic lab=CP_REPLICA}
T {W=0.5 L=1.3 in triode holds the replica
source near VDD - 0.27 V, the Vsd of
the P input units} 640 -120 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 80 0 0 {name=Mreplica_vcp
W=2.78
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
C {lab_pin.sym} 620 50 0 1 {name=lb26 sig_type=std_logic lab=CP_REPLICA}
C {lab_pin.sym} 580 80 0 0 {name=lb27 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 620 80 0 1 {name=lb28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 110 0 1 {name=lb29 sig_type=std_logic lab=VCP}
T {W=2.78 L=0.5, the P input cascode scaled
to 2.5 uA. VCP then tracks the pfet threshold} 640 120 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 80 0 0 {name=Msink_vcp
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
C {lab_pin.sym} 1220 50 0 1 {name=lb30 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1180 80 0 0 {name=lb31 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 80 0 1 {name=lb32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 110 0 1 {name=lb33 sig_type=std_logic lab=VSS}
T {one n unit} 1240 120 0 0 0.18 0.18 {}
T {Start-up} 1800 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=Mstart_vfn
W=0.42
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
C {lab_pin.sym} 1820 370 0 1 {name=lb40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 400 0 0 {name=lb41 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 400 0 1 {name=lb42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 430 0 1 {name=lb43 sig_type=std_logic lab=VFN}
T {VFN gates Mclamp_n, and its own source hangs on VBP,
so at power-up both can rest with VBP high and VFN low.
This device lifts VFN while VBP sits a threshold above it,
and is off once VBP settles near 0.5 V with VFN near 1.1 V} 1840 280 0 0 0.18 0.18 {}
