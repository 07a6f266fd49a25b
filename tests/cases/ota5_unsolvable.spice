* stand-in for ota5 that ngspice cannot solve: two sources hold OUT at different voltages
.subckt ota5 VDD VSS INP INN OUT IBIAS
vlow OUT VSS 1.9
vhigh OUT VSS 2.1
rvdd VDD VSS 100k
rbias IBIAS VSS 10k
.ends
