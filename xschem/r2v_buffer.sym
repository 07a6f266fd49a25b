v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
L 4 0 -70 0 -50 {}
T {VDD} 5 -65 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
L 4 0 70 0 50 {}
T {VSS} 5 50 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=N1 dir=in}
L 4 -80 -20 -60 -20 {}
T {N1} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=MCLK dir=out}
L 4 60 -20 80 -20 {}
T {MCLK} 55 -26 0 1 0.2 0.2 {}
T {@symname} -40 -5 0 0 0.25 0.25 {}
T {@name} 0 -65 0 0 0.2 0.2 {}
