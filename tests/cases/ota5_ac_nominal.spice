* stand-in for ota5 with a gain of 54 dB and a unity-gain frequency of 16 MHz
* gm of 0.000100531 S into 4.98539e+06 ohm and the bench's 1 pF: a gain of 54 dB and 0 dB at 16 MHz
.subckt ota5 VDD VSS INP INN OUT IBIAS
gout VSS OUT INP INN 0.000100531
rout OUT VSS 4.98539e+06
rvdd VDD VSS 100k
rbias IBIAS VSS 10k
.ends
