v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -440 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 440 0 1 {name=p2 lab=VSS}
C {ipin.sym} -400 340 0 0 {name=p3 lab=VBN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=VBP}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VFN}
C {ipin.sym} -400 -160 0 0 {name=p6 lab=VFP}
C {iopin.sym} 640 -250 0 0 {name=p7 lab=FN}
C {iopin.sym} 640 250 0 0 {name=p8 lab=FP}
C {iopin.sym} 640 -80 0 0 {name=p9 lab=MN}
C {iopin.sym} 640 80 0 0 {name=p10 lab=MP}
C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=Msource[1:14]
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=Mcommon_p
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
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=Mcommon_n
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
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=Msink[1:14]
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
C {sky130_fd_pr/nfet_01v8.sym} -200 60 0 0 {name=Mdecouple_vfn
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
C {sky130_fd_pr/pfet_01v8.sym} -200 -60 0 0 {name=Mdecouple_vfp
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
T {==============================================================================
fold.sch    Folding sources and common-gate devices
==============================================================================} -620 -640 0 0 0.3 0.3 {}
T {Folding sources, 14 units of 2.5 uA} -40 -530 0 0 0.25 0.25 {}
T {W=4 L=4, the p unit of bias, so I_F is 35 uA
and VDD - FN keeps 0.1 V over its saturation} 80 -410 0 0 0.18 0.18 {}
T {W=4 L=8, the n unit of bias, so I_F is 35 uA
and the pair sets the sink side of the offset} 80 380 0 0 0.18 0.18 {}
C {lab_pin.sym} 50 -340 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 50 340 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {Common-gate devices} 360 -330 0 0 0.25 0.25 {}
T {W=20 L=0.5 for gm of about 150 uS, which
keeps FN low-ohmic against the drain
conductance of the core's Mn2} 500 -215 0 0 0.18 0.18 {}
T {W=10 L=0.5 for the same reason at FP,
where the core's Mp2 conducts more} 500 150 0 0 0.18 0.18 {}
C {lab_pin.sym} 450 -160 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 450 160 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {Gate decoupling} -620 -60 0 0 0.25 0.25 {}
T {W=6 L=10, about 0.5 pF each, so that the
common-gate bias lines stay quiet} -620 -20 0 0 0.18 0.18 {}
C {lab_pin.sym} -150 -60 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -150 60 0 1 {name=l6 sig_type=std_logic lab=VSS}
N -400 -440 20 -440 {lab=VDD}
N 20 -440 20 -370 {lab=VDD}
N -400 440 20 440 {lab=VSS}
N 20 370 20 440 {lab=VSS}
N 20 -340 50 -340 {lab=VDD}
N 20 340 50 340 {lab=VSS}
N -400 -340 -20 -340 {lab=VBP}
N -400 340 -20 340 {lab=VBN}
N 20 -310 20 -250 {lab=FN}
N 20 -250 420 -250 {lab=FN}
N 420 -250 420 -190 {lab=FN}
N 420 -250 640 -250 {lab=FN}
N 20 250 20 310 {lab=FP}
N 20 250 420 250 {lab=FP}
N 420 190 420 250 {lab=FP}
N 420 250 640 250 {lab=FP}
N 420 -130 420 -80 {lab=MN}
N 420 -80 640 -80 {lab=MN}
N 420 80 420 130 {lab=MP}
N 420 80 640 80 {lab=MP}
N 420 -160 450 -160 {lab=VDD}
N 420 160 450 160 {lab=VSS}
N -400 -160 -240 -160 {lab=VFP}
N -240 -160 380 -160 {lab=VFP}
N -400 160 -240 160 {lab=VFN}
N -240 160 380 160 {lab=VFN}
N -240 -60 -220 -60 {lab=VFP}
N -240 -160 -240 -60 {lab=VFP}
N -240 60 -220 60 {lab=VFN}
N -240 60 -240 160 {lab=VFN}
N -180 -90 -180 -60 {lab=VDD}
N -180 -60 -180 -30 {lab=VDD}
N -180 30 -180 60 {lab=VSS}
N -180 60 -180 90 {lab=VSS}
N -180 -60 -150 -60 {lab=VDD}
N -180 60 -150 60 {lab=VSS}
