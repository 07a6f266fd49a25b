* stand-in for ota5 whose gain stays at or under -6 dB, so no unity-gain frequency is found
.subckt ota5 VDD VSS INP INN OUT IBIAS
gout VSS OUT INP INN 1u
rout OUT VSS 500k
rvdd VDD VSS 100k
rbias IBIAS VSS 10k
.ends
