v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -560 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 560 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 160 0 0 {name=p3 lab=IREF}
C {opin.sym} 4500 340 0 0 {name=p4 lab=VBN}
C {opin.sym} 4500 -200 0 0 {name=p5 lab=VBP}
C {opin.sym} 4500 -120 0 0 {name=p6 lab=VCN}
C {opin.sym} 4500 120 0 0 {name=p7 lab=VCP}
C {opin.sym} 4500 40 0 0 {name=p8 lab=VFN}
C {opin.sym} 4500 -40 0 0 {name=p9 lab=VFP}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=Mdiode_n[1:4]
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
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=Mpass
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=Mmirror_n[1:16]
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 -460 0 0 {name=Mdiode_p[1:16]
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 -460 0 0 {name=Msource_vcn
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
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=Mdiode_vcn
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
C {sky130_fd_pr/pfet_01v8.sym} 3000 -460 0 0 {name=Msource_vfn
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
C {sky130_fd_pr/nfet_01v8.sym} 3000 240 0 0 {name=Mreplica_vfn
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
C {sky130_fd_pr/nfet_01v8.sym} 3000 440 0 0 {name=Mtriode_vfn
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
C {sky130_fd_pr/pfet_01v8.sym} 3600 -460 0 0 {name=Mtriode_vfp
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
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 0 {name=Mreplica_vfp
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
C {sky130_fd_pr/nfet_01v8.sym} 3600 440 0 0 {name=Msink_vfp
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=Mcas_diode_p[1:16]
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=Mclamp_n[1:16]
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
C {sky130_fd_pr/pfet_01v8.sym} 2400 -460 0 0 {name=Mtriode_vcp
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
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=Mreplica_vcp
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
C {sky130_fd_pr/nfet_01v8.sym} 2400 440 0 0 {name=Msink_vcp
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
C {sky130_fd_pr/nfet_01v8.sym} 4200 -300 0 0 {name=Mstart_vfn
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
T {==============================================================================
bias.sch    Unit currents and cascode gate voltages
==============================================================================} -420 -800 0 0 0.3 0.3 {}
T {Reference and unit mirrors} -40 -680 0 0 0.25 0.25 {}
T {Gates of the low-voltage cascodes} 1760 -680 0 0 0.25 0.25 {}
T {Gates of the common-gate devices} 2960 -680 0 0 0.25 0.25 {}
T {Start-up} 4160 -680 0 0 0.25 0.25 {}
C {lab_pin.sym} 50 440 0 1 {name=l1 sig_type=std_logic lab=VSS}
T {W=4 L=8, the n unit. Four in parallel
take IREF at 2.5 uA each} 100 400 0 0 0.18 0.18 {}
C {lab_pin.sym} 350 240 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 250 240 0 0 {name=l3 sig_type=std_logic lab=VDD}
T {W=1 L=1 with its gate at VDD ties VBN
to the diode. It carries no DC current
and keeps IREF and VBN as two ports} 400 190 0 0 0.18 0.18 {}
C {lab_pin.sym} 1250 -460 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1250 -300 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1250 240 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1250 440 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -380 0 1 {name=l8 sig_type=std_logic lab=DIODE_P}
C {lab_pin.sym} 1220 300 0 1 {name=l9 sig_type=std_logic lab=MIRROR_N}
T {W=4 L=4, the p unit. Sixteen in parallel at
2.5 uA each halve its share of the fold offset.
A W=8 L=8 unit would sit 19 mV off the sources} 1300 -520 0 0 0.18 0.18 {}
T {W=9.26 L=0.5, one FN replica device per p unit.
On VFP it holds DIODE_P at the replica's FN level,
so the diode works at the Vsd of the fold sources} 1300 -350 0 0 0.18 0.18 {}
T {W=4.63 L=0.5, one FP replica device per n unit.
On VFN it keeps MIRROR_N at or below the fold sinks' FP,
so the n mirror loses to Vds what Msink loses. When VBP
falls to FP at the cold corners it drops into triode} 1300 190 0 0 0.18 0.18 {}
T {W=4 L=8, sixteen n units that draw
40 uA from the p diode} 1300 400 0 0 0.18 0.18 {}
C {lab_pin.sym} 1850 -460 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1850 440 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {W=4 L=4, one p unit} 1900 -500 0 0 0.18 0.18 {}
T {W=0.7 L=12 puts VCN near 1.2 V. At this
overdrive VCN moves less than 20 mV over
corners, which keeps the n cascode
saturated at ff_hot} 1900 380 0 0 0.18 0.18 {}
C {lab_pin.sym} 2450 -460 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2450 -300 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2450 440 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -380 0 1 {name=l15 sig_type=std_logic lab=CP_REPLICA}
T {W=0.5 L=1.3 in triode holds the replica
source near VDD - 0.27 V, the Vsd of
the P input units} 2500 -520 0 0 0.18 0.18 {}
T {W=2.78 L=0.5, the P input cascode scaled
to 2.5 uA. VCP then tracks the pfet threshold} 2500 -340 0 0 0.18 0.18 {}
T {one n unit} 2500 420 0 0 0.18 0.18 {}
C {lab_pin.sym} 3050 -460 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3050 240 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3050 440 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 300 0 1 {name=l19 sig_type=std_logic lab=FP_REPLICA}
T {W=4 L=4, one p unit} 3100 -500 0 0 0.18 0.18 {}
T {W=4.63 L=0.5, the n common-gate device
scaled to 2.5 uA} 3100 190 0 0 0.18 0.18 {}
T {W=0.42 L=4 in triode holds the replica
source near 0.37 V} 3100 400 0 0 0.18 0.18 {}
C {lab_pin.sym} 3650 -460 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3650 -300 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3650 440 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 -380 0 1 {name=l23 sig_type=std_logic lab=FN_REPLICA}
T {W=0.5 L=1.5 in triode holds the replica
source near VDD - 0.35 V, which leaves MN
room under FN for the N gate follower} 3700 -520 0 0 0.18 0.18 {}
T {W=9.26 L=0.5, the p common-gate device
scaled to 2.5 uA} 3700 -340 0 0 0.18 0.18 {}
T {W=4 L=8, one n unit} 3700 420 0 0 0.18 0.18 {}
C {lab_pin.sym} 4250 -300 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {VFN gates Mclamp_n, and its own source hangs on VBP,
so at power-up both can rest with VBP high and VFN low.
This device lifts VFN while VBP sits a threshold above it,
and is off once VBP settles near 0.5 V with VFN near 1.1 V} 4300 -380 0 0 0.18 0.18 {}
N 20 470 20 560 {lab=VSS}
N 20 440 50 440 {lab=VSS}
N -300 160 20 160 {lab=IREF}
N 20 160 320 160 {lab=IREF}
N 20 160 20 380 {lab=IREF}
N 20 380 20 410 {lab=IREF}
N -40 440 -20 440 {lab=IREF}
N -40 380 -40 440 {lab=IREF}
N -40 380 20 380 {lab=IREF}
N 320 240 350 240 {lab=VSS}
N 250 240 280 240 {lab=VDD}
N 320 160 320 210 {lab=IREF}
N 1220 -560 1220 -490 {lab=VDD}
N 1220 470 1220 560 {lab=VSS}
N 1220 -460 1250 -460 {lab=VDD}
N 1220 -300 1250 -300 {lab=VDD}
N 1220 240 1250 240 {lab=VSS}
N 1220 440 1250 440 {lab=VSS}
N 1220 -430 1220 -380 {lab=DIODE_P}
N 1220 -380 1220 -330 {lab=DIODE_P}
N 1220 -270 1220 -200 {lab=VBP}
N 1220 -200 1220 210 {lab=VBP}
N 1220 270 1220 300 {lab=MIRROR_N}
N 1220 300 1220 410 {lab=MIRROR_N}
N 1160 -460 1180 -460 {lab=VBP}
N 1160 -460 1160 -200 {lab=VBP}
N 1140 -300 1180 -300 {lab=VFP}
N 1140 -300 1140 -40 {lab=VFP}
N 1160 240 1180 240 {lab=VFN}
N 1160 40 1160 240 {lab=VFN}
N 1160 440 1180 440 {lab=VBN}
N 1160 340 1160 440 {lab=VBN}
N 1820 -560 1820 -490 {lab=VDD}
N 1820 470 1820 560 {lab=VSS}
N 1820 -460 1850 -460 {lab=VDD}
N 1820 440 1850 440 {lab=VSS}
N 1820 -430 1820 -120 {lab=VCN}
N 1820 -120 1820 380 {lab=VCN}
N 1820 380 1820 410 {lab=VCN}
N 1760 440 1780 440 {lab=VCN}
N 1760 380 1760 440 {lab=VCN}
N 1760 380 1820 380 {lab=VCN}
N 1760 -460 1780 -460 {lab=VBP}
N 1760 -460 1760 -200 {lab=VBP}
N 1820 -120 4500 -120 {lab=VCN}
N 2420 -560 2420 -490 {lab=VDD}
N 2420 470 2420 560 {lab=VSS}
N 2420 -460 2450 -460 {lab=VDD}
N 2420 -300 2450 -300 {lab=VDD}
N 2420 440 2450 440 {lab=VSS}
N 2420 -430 2420 -380 {lab=CP_REPLICA}
N 2420 -380 2420 -330 {lab=CP_REPLICA}
N 2420 -270 2420 -240 {lab=VCP}
N 2420 -240 2420 120 {lab=VCP}
N 2420 120 2420 410 {lab=VCP}
N 2360 -460 2380 -460 {lab=VCP}
N 2360 -460 2360 -300 {lab=VCP}
N 2360 -300 2380 -300 {lab=VCP}
N 2360 -300 2360 -240 {lab=VCP}
N 2360 -240 2420 -240 {lab=VCP}
N 2360 440 2380 440 {lab=VBN}
N 2360 340 2360 440 {lab=VBN}
N 2420 120 4500 120 {lab=VCP}
N 3020 -560 3020 -490 {lab=VDD}
N 3020 470 3020 560 {lab=VSS}
N 3020 -460 3050 -460 {lab=VDD}
N 3020 240 3050 240 {lab=VSS}
N 3020 440 3050 440 {lab=VSS}
N 3020 -430 3020 40 {lab=VFN}
N 3020 40 3020 210 {lab=VFN}
N 3020 270 3020 300 {lab=FP_REPLICA}
N 3020 300 3020 410 {lab=FP_REPLICA}
N 2960 440 2980 440 {lab=VFN}
N 2960 240 2960 440 {lab=VFN}
N 2960 40 2960 240 {lab=VFN}
N 2960 240 2980 240 {lab=VFN}
N 2960 -460 2980 -460 {lab=VBP}
N 2960 -460 2960 -200 {lab=VBP}
N 3620 -560 3620 -490 {lab=VDD}
N 3620 470 3620 560 {lab=VSS}
N 3620 -460 3650 -460 {lab=VDD}
N 3620 -300 3650 -300 {lab=VDD}
N 3620 440 3650 440 {lab=VSS}
N 3620 -430 3620 -380 {lab=FN_REPLICA}
N 3620 -380 3620 -330 {lab=FN_REPLICA}
N 3620 -270 3620 -240 {lab=VFP}
N 3620 -240 3620 -40 {lab=VFP}
N 3620 -40 3620 410 {lab=VFP}
N 3560 -460 3580 -460 {lab=VFP}
N 3560 -460 3560 -300 {lab=VFP}
N 3560 -300 3580 -300 {lab=VFP}
N 3560 -300 3560 -240 {lab=VFP}
N 3560 -240 3620 -240 {lab=VFP}
N 3560 440 3580 440 {lab=VBN}
N 3560 340 3560 440 {lab=VBN}
N 4220 -560 4220 -330 {lab=VDD}
N 4220 -300 4250 -300 {lab=VSS}
N 4160 -300 4180 -300 {lab=VBP}
N 4160 -300 4160 -200 {lab=VBP}
N 4220 -270 4220 40 {lab=VFN}
N 1160 -200 1220 -200 {lab=VBP}
N 1220 -200 1760 -200 {lab=VBP}
N 1760 -200 2960 -200 {lab=VBP}
N 2960 -200 4160 -200 {lab=VBP}
N 4160 -200 4500 -200 {lab=VBP}
N 1140 -40 3620 -40 {lab=VFP}
N 3620 -40 4500 -40 {lab=VFP}
N 1160 40 2960 40 {lab=VFN}
N 2960 40 3020 40 {lab=VFN}
N 3020 40 4220 40 {lab=VFN}
N 4220 40 4500 40 {lab=VFN}
N 320 270 320 340 {lab=VBN}
N 320 340 1160 340 {lab=VBN}
N 1160 340 2360 340 {lab=VBN}
N 2360 340 3560 340 {lab=VBN}
N 3560 340 4500 340 {lab=VBN}
N -300 -560 1220 -560 {lab=VDD}
N 1220 -560 1820 -560 {lab=VDD}
N 1820 -560 2420 -560 {lab=VDD}
N 2420 -560 3020 -560 {lab=VDD}
N 3020 -560 3620 -560 {lab=VDD}
N 3620 -560 4220 -560 {lab=VDD}
N -300 560 20 560 {lab=VSS}
N 20 560 1220 560 {lab=VSS}
N 1220 560 1820 560 {lab=VSS}
N 1820 560 2420 560 {lab=VSS}
N 2420 560 3020 560 {lab=VSS}
N 3020 560 3620 560 {lab=VSS}
