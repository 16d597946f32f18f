v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VDD dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IREF dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=VBN dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=VBP dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=VCN dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=VCP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VFN dir=out}
B 5 97.5 37.5 102.5 42.5 {name=VFP dir=out}
T {@symname} -30 -140 0 0 0.3 0.3 {}
T {@name} -30 125 0 0 0.2 0.2 {}
T {VDD} -75 -106 0 0 0.15 0.15 {}
T {VSS} -75 -86 0 0 0.15 0.15 {}
T {IREF} -75 -46 0 0 0.15 0.15 {}
T {VBN} 50 -106 0 0 0.15 0.15 {}
T {VBP} 50 -86 0 0 0.15 0.15 {}
T {VCN} 50 -46 0 0 0.15 0.15 {}
T {VCP} 50 -26 0 0 0.15 0.15 {}
T {VFN} 50 14 0 0 0.15 0.15 {}
T {VFP} 50 34 0 0 0.15 0.15 {}
