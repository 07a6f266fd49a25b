* stand-in for r2v_conveyor: a stepped source behind 100 ohm, so V_mtj = v(DRIVE) * R_mtj / (R_mtj + 100)
* DRIVE 0, then 89.4 mV from 0.5 us (74.5 and 81.3 mV), 138.05 mV from 0.8 us (115.0 and 125.5 mV),
* 120 mV from 1.02 us (100.0 and 109.1 mV), for 500 ohm and 1 kohm
.subckt r2v_conveyor VDD VSS VBIAS MTJ PGATE PCASC
vdrive DRIVE VSS pwl(0 0 0.5u 0 0.500001u 0.0894 0.8u 0.0894 0.800001u 0.13805 1.02u 0.13805 1.020001u 0.12)
rdrive DRIVE MTJ 100
rvdd VDD VSS 10k
rvbias VBIAS VSS 500
rpgate PGATE VSS 10k
rpcasc PCASC VSS 10k
.ends
