* stand-in for r2v_conveyor whose V_mtj rises through the start of a window
* V_mtj is 100 mV but ramps from 40 mV at 58 ns to 120 mV at 62 ns, so it is 80 mV where the first 1 kohm window opens
.subckt r2v_conveyor VDD VSS VBIAS MTJ PGATE PCASC
vmtj MTJ VSS pwl(0 0.1 57n 0.1 58n 0.04 62n 0.12 63n 0.1)
rvdd VDD VSS 10k
rvbias VBIAS VSS 500
rpgate PGATE VSS 10k
rpcasc PCASC VSS 10k
.ends
