* stand-in for r2v whose MCLK edges move only when the supply falls: 5 ns/V of the drop, earlier, so a 100 mV
* step down moves both edges by -0.5 ns and a step up moves none
.subckt r2v VDD VSS VBIAS MTJ ITH MCLK
imtj VSS MTJ 0.2m
rvdd VDD VSS 5k
rvbias VBIAS VSS 500
rith ITH VSS 10k
bmclk MCLK VSS V = v(VDD, VSS) * (1 - min(max((time - 57.5n - 5n * min(v(VDD, VSS) - vdd, 0)) / 1n, 0), 1) + min(max((time - 107.5n - 5n * min(v(VDD, VSS) - vdd, 0)) / 1n, 0), 1))
.ends
