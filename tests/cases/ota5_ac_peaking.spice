* stand-in for ota5 whose gain falls through 0 dB near 16 MHz, rises over it again around a tank at 60 MHz,
* and falls through it a second time: 100 uS into 5 Mohm and the bench's 1 pF, plus 1 mS into a tank of
* 5305 ohm, 10 pF and 0.7036 uH (Q = 20), whose voltage drives 75.4 uS into OUT
.subckt ota5 VDD VSS INP INN OUT IBIAS
gout VSS OUT INP INN 100u
rout OUT VSS 5meg
gtank VSS TANK INP INN 1m
rtank TANK VSS 5305
ctank TANK VSS 10p
ltank TANK VSS 0.7036u
gpeak VSS OUT TANK VSS 75.4u
rvdd VDD VSS 100k
rbias IBIAS VSS 10k
.ends
