* stand-in for ota5 with an offset of 1 mV and 40 uA from VDD
* a gain of 1e6 from INP shifted by 1 mV to OUT, so the follower gives an offset of 1 mV less 1e-6 of it,
* and 20 uA from VDD besides the 20 uA of the bench's IBIAS source
.subckt ota5 VDD VSS INP INN OUT IBIAS
vos SHIFTED INP 1m
eout OUT VSS SHIFTED INN 1e6
isupply VDD VSS 20u
rbias IBIAS VSS 10k
.ends
