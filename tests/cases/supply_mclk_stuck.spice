* stand-in for r2v whose MCLK is stuck low: both edges of all 13 runs are missing
.subckt r2v VDD VSS VBIAS MTJ ITH MCLK
imtj VSS MTJ 0.2m
rvdd VDD VSS 5k
rvbias VBIAS VSS 500
rith ITH VSS 10k
rmclk MCLK VSS 1
.ends
