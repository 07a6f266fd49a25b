* stand-in for ota5 just within the offset and supply rows
* a gain of 1e6 from INP shifted by 2.99 mV to OUT, so the follower gives an offset of 2.99 mV less 1e-6 of it,
* and 29.99 uA from VDD besides the 20 uA of the bench's IBIAS source
.subckt ota5 VDD VSS INP INN OUT IBIAS
vos SHIFTED INP 2.99m
eout OUT VSS SHIFTED INN 1e6
isupply VDD VSS 29.99u
rbias IBIAS VSS 10k
.ends
