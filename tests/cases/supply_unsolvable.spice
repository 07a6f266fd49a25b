* stand-in for r2v that ngspice cannot solve: two sources hold MTJ at different voltages
.subckt r2v VDD VSS VBIAS MTJ ITH MCLK
vlow MTJ VSS 0.1
vhigh MTJ VSS 0.2
rvdd VDD VSS 5k
rvbias VBIAS VSS 500
rith ITH VSS 10k
rmclk MCLK VSS 1k
.ends
