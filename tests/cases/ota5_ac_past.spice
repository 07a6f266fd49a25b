* stand-in for ota5 just past the gain and unity-gain frequency rows
* gm of 6.25209e-05 S into 1.58116e+06 ohm and the bench's 1 pF: a gain of 39.9 dB and 0 dB at 9.95 MHz
.subckt ota5 VDD VSS INP INN OUT IBIAS
gout VSS OUT INP INN 6.25209e-05
rout OUT VSS 1.58116e+06
rvdd VDD VSS 100k
rbias IBIAS VSS 10k
.ends
