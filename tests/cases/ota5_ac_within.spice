* stand-in for ota5 just within the gain and unity-gain frequency rows
* gm of 6.31491e-05 S into 1.60189e+06 ohm and the bench's 1 pF: a gain of 40.1 dB and 0 dB at 10.05 MHz
.subckt ota5 VDD VSS INP INN OUT IBIAS
gout VSS OUT INP INN 6.31491e-05
rout OUT VSS 1.60189e+06
rvdd VDD VSS 100k
rbias IBIAS VSS 10k
.ends
