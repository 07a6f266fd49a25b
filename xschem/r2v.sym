v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
L 4 0 -90 0 -70 {}
T {VDD} -15 -65 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
L 4 0 90 0 70 {}
T {VSS} -15 50 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VBIAS dir=in}
L 4 -80 -20 -60 -20 {}
T {VBIAS} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=MTJ dir=inout}
L 4 -80 20 -60 20 {}
T {MTJ} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=ITH dir=inout}
L 4 80 -20 60 -20 {}
T {ITH} 15 -26 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=MCLK dir=out}
L 4 80 20 60 20 {}
T {MCLK} 15 14 0 1 0.2 0.2 {}
T {@symname} -20 -5 0 0 0.25 0.25 {}
T {@name} 0 -85 0 0 0.2 0.2 {}
