* stand-in for r2v whose MCLK is stuck low, as when the copy of I_mtj never exceeds I_th
* V_mtj = 0.2 mA * R_mtj, so the clamp figures are those of read_nominal.spice
.subckt r2v VDD VSS VBIAS MTJ ITH MCLK
imtj VSS MTJ 0.2m
rvdd VDD VSS 5k
rvbias VBIAS VSS 500
rith ITH VSS 10k
rmclk MCLK VSS 1
.ends
