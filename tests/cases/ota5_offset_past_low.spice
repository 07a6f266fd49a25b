* stand-in for ota5 just past the lower offset bound and the supply row
* a gain of 1e6 from INP shifted by -3.01 mV to OUT, so the follower gives an offset of -3.01 mV less 1e-6 of it,
* and 30.01 uA from VDD besides the 20 uA of the bench's IBIAS source
.subckt ota5 VDD VSS INP INN OUT IBIAS
vos SHIFTED INP -3.01m
eout OUT VSS SHIFTED INN 1e6
isupply VDD VSS 30.01u
rbias IBIAS VSS 10k
.ends
