* stand-in for r2v_conveyor that ngspice cannot solve: two sources hold MTJ at different voltages
.subckt r2v_conveyor VDD VSS VBIAS MTJ PGATE PCASC
vlow MTJ VSS 0.1
vhigh MTJ VSS 0.2
rvdd VDD VSS 10k
rvbias VBIAS VSS 500
rpgate PGATE VSS 10k
rpcasc PCASC VSS 10k
.ends
