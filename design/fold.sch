v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
fold.sch    Folding sources and common-gate devices
==============================================================================} -420 -520 0 0 0.3 0.3 {}
T {Folding sources, 12 units of 2.5 uA} -420 -400 0 0 0.25 0.25 {}
T {Common-gate devices} -420 -160 0 0 0.25 0.25 {}
T {Gate decoupling} 760 -160 0 0 0.25 0.25 {}
T {W=6 L=10, about 0.5 pF each, so that the
common-gate bias lines stay quiet} 840 -20 0 0 0.18 0.18 {}
T {W=4 L=4, the p unit of bias, so I_F is 30 uA
and VDD - FN keeps 0.1 V over its saturation} 60 -340 0 0 0.18 0.18 {}
T {W=20 L=0.5 for gm of about 150 uS, which
keeps FN low-ohmic against the drain
conductance of the core's Mn2} 60 -140 0 0 0.18 0.18 {}
T {W=10 L=0.5 for the same reason at FP,
where the core's Mp2 conducts more} 460 -140 0 0 0.18 0.18 {}
T {W=4 L=8, the n unit of bias, so I_F is 30 uA
and the pair sets the sink side of the offset} 460 110 0 0 0.18 0.18 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -430 0 0 {name=p2 lab=VSS}
C {ipin.sym} -260 -460 0 0 {name=p3 lab=VBN}
C {ipin.sym} -260 -430 0 0 {name=p4 lab=VBP}
C {ipin.sym} -120 -460 0 0 {name=p5 lab=VFN}
C {ipin.sym} -120 -430 0 0 {name=p6 lab=VFP}
C {iopin.sym} 20 -460 0 0 {name=p7 lab=FN}
C {iopin.sym} 20 -430 0 0 {name=p8 lab=FP}
C {iopin.sym} 160 -460 0 0 {name=p9 lab=MN}
C {iopin.sym} 160 -430 0 0 {name=p10 lab=MP}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=Msource[1:12]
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
C {lab_pin.sym} 20 -350 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -320 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -320 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -290 0 1 {name=l4 sig_type=std_logic lab=FN}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=Mcommon_p
W=20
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
C {lab_pin.sym} 20 -110 0 1 {name=l5 sig_type=std_logic lab=FN}
C {lab_pin.sym} -20 -80 0 0 {name=l6 sig_type=std_logic lab=VFP}
C {lab_pin.sym} 20 -80 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -50 0 1 {name=l8 sig_type=std_logic lab=MN}
C {sky130_fd_pr/nfet_01v8.sym} 400 -80 0 0 {name=Mcommon_n
W=10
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
C {lab_pin.sym} 420 -110 0 1 {name=l9 sig_type=std_logic lab=MP}
C {lab_pin.sym} 380 -80 0 0 {name=l10 sig_type=std_logic lab=VFN}
C {lab_pin.sym} 420 -80 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -50 0 1 {name=l12 sig_type=std_logic lab=FP}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=Msink[1:12]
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
C {lab_pin.sym} 420 90 0 1 {name=l13 sig_type=std_logic lab=FP}
C {lab_pin.sym} 380 120 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 120 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 150 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -80 0 0 {name=Mdecouple_vfn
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
C {lab_pin.sym} 820 -110 0 1 {name=ldna sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -80 0 0 {name=ldnb sig_type=std_logic lab=VFN}
C {lab_pin.sym} 820 -80 0 1 {name=ldnc sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -50 0 1 {name=ldnd sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 80 0 0 {name=Mdecouple_vfp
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
C {lab_pin.sym} 820 50 0 1 {name=ldpa sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 80 0 0 {name=ldpb sig_type=std_logic lab=VFP}
C {lab_pin.sym} 820 80 0 1 {name=ldpc sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 110 0 1 {name=ldpd sig_type=std_logic lab=VDD}
