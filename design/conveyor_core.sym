v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=VDD dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VSS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=X dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=YS dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VBN dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VBP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VCP dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=FN dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=FP dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=MN dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=MP dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=Z dir=out}
T {@symname} -50 -160 0 0 0.3 0.3 {}
T {@name} -30 145 0 0 0.2 0.2 {}
T {VDD} -75 -126 0 0 0.15 0.15 {}
T {VSS} -75 -106 0 0 0.15 0.15 {}
T {X} -75 -86 0 0 0.15 0.15 {}
T {YS} -75 -66 0 0 0.15 0.15 {}
T {VBN} -75 -46 0 0 0.15 0.15 {}
T {VBP} -75 -26 0 0 0.15 0.15 {}
T {VCN} -75 -6 0 0 0.15 0.15 {}
T {VCP} -75 14 0 0 0.15 0.15 {}
T {FN} 55 -126 0 0 0.15 0.15 {}
T {FP} 55 -106 0 0 0.15 0.15 {}
T {MN} 55 -86 0 0 0.15 0.15 {}
T {MP} 55 -66 0 0 0.15 0.15 {}
T {Z} 60 -46 0 0 0.15 0.15 {}
