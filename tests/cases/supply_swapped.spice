* stand-in for r2v as supply_nominal.spice with the sensitivities swapped: the fall moves by 7 ns/V and the
* rise by 3 ns/V
.subckt r2v VDD VSS VBIAS MTJ ITH MCLK
imtj VSS MTJ 0.2m
rvdd VDD VSS 5k
rvbias VBIAS VSS 500
rith ITH VSS 10k
bmclk MCLK VSS V = v(VDD, VSS) * (1 - min(max((time - 57.5n - 7n * (v(VDD, VSS) - vdd)) / 1n, 0), 1) + min(max((time - 107.5n - 3n * (v(VDD, VSS) - vdd)) / 1n, 0), 1))
.ends
