* stand-in for r2v whose MCLK edges move with the supply: the fall crosses half the supply at
* 58 ns + 3 ns/V * (VDD - vdd) and the rise at 108 ns + 7 ns/V * (VDD - vdd), so a 100 mV step moves them by
* 0.3 and 0.7 ns, and MCLK is a fraction of the supply, so a step alone moves no crossing
.subckt r2v VDD VSS VBIAS MTJ ITH MCLK
imtj VSS MTJ 0.2m
rvdd VDD VSS 5k
rvbias VBIAS VSS 500
rith ITH VSS 10k
bmclk MCLK VSS V = v(VDD, VSS) * (1 - min(max((time - 57.5n - 3n * (v(VDD, VSS) - vdd)) / 1n, 0), 1) + min(max((time - 107.5n - 7n * (v(VDD, VSS) - vdd)) / 1n, 0), 1))
.ends
