* stand-in for r2v_conveyor that never starts: nothing drives MTJ
.subckt r2v_conveyor VDD VSS VBIAS MTJ PGATE PCASC
rvdd VDD VSS 10k
rvbias VBIAS VSS 500
rpgate PGATE VSS 10k
rpcasc PCASC VSS 10k
.ends
