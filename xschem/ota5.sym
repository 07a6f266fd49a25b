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
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
L 4 -80 -20 -60 -20 {}
T {INP} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
L 4 -80 20 -60 20 {}
T {INN} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
L 4 60 0 80 0 {}
T {OUT} 55 -6 0 1 0.2 0.2 {}
B 5 37.5 67.5 42.5 72.5 {name=IBIAS dir=inout}
L 4 40 70 40 50 {}
T {IBIAS} 45 30 0 0 0.2 0.2 {}
T {@symname} -40 -5 0 0 0.25 0.25 {}
T {@name} 0 -65 0 0 0.2 0.2 {}
