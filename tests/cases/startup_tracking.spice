* stand-in for r2v_conveyor: V_mtj is 100 mV once VDD is above 3.2 V and VBIAS above 99 mV, else 0,
* so it enters the band just before the later ramp ends in every case
.subckt r2v_conveyor VDD VSS VBIAS MTJ PGATE PCASC
bmtj MTJ VSS v = (v(VDD) > 3.2 && v(VBIAS) > 0.099) ? 0.1 : 0
rvdd VDD VSS 10k
rvbias VBIAS VSS 500
rpgate PGATE VSS 10k
rpcasc PCASC VSS 10k
.ends
