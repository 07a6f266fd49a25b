* stand-in for r2v as supply_nominal.spice, but a supply above vdd + 50 mV at 70 to 71 ns gives a low pulse of MCLK
* there, which adds a rise after the fall of the first toggle in the three runs stepped up at 50, 52 and 55 ns
.subckt r2v VDD VSS VBIAS MTJ ITH MCLK
imtj VSS MTJ 0.2m
rvdd VDD VSS 5k
rvbias VBIAS VSS 500
rith ITH VSS 10k
bmclk MCLK VSS V = v(VDD, VSS) * (1 - min(max((time - 57.5n - 3n * (v(VDD, VSS) - vdd)) / 1n, 0), 1) + min(max((time - 107.5n - 7n * (v(VDD, VSS) - vdd)) / 1n, 0), 1) + ((time > 70n) && (time < 71n) && (v(VDD, VSS) > vdd + 0.05) ? 1 : 0))
.ends
