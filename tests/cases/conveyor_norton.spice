* stand-in for r2v_conveyor: 0.2 mA into MTJ, so V_mtj = 0.2 mA * R_mtj
.subckt r2v_conveyor VDD VSS VBIAS MTJ PGATE PCASC
imtj VSS MTJ 0.2m
rvdd VDD VSS 10k
rvbias VBIAS VSS 500
rpgate PGATE VSS 10k
rpcasc PCASC VSS 10k
.ends
