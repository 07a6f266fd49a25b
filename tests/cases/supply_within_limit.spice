* stand-in for r2v whose MCLK edges move by 9.9 ns/V, so a 100 mV step moves them by 0.99 ns
.subckt r2v VDD VSS VBIAS MTJ ITH MCLK
imtj VSS MTJ 0.2m
rvdd VDD VSS 5k
rvbias VBIAS VSS 500
rith ITH VSS 10k
bmclk MCLK VSS V = v(VDD, VSS) * (1 - min(max((time - 57.5n - 9.9n * (v(VDD, VSS) - vdd)) / 1n, 0), 1) + min(max((time - 107.5n - 9.9n * (v(VDD, VSS) - vdd)) / 1n, 0), 1))
.ends
