* stand-in for r2v_conveyor: a stepped source behind -100 ohm, so V_mtj = v(DRIVE) * R_mtj / (R_mtj - 100)
* DRIVE 0, then 100.4 mV from 0.5 us (125.5 and 111.6 mV), 80 mV from 0.99 us (100.0 and 88.9 mV),
* for 500 ohm and 1 kohm
.subckt r2v_conveyor VDD VSS VBIAS MTJ PGATE PCASC
vdrive DRIVE VSS pwl(0 0 0.5u 0 0.500001u 0.1004 0.99u 0.1004 0.990001u 0.08)
rdrive DRIVE MTJ -100
rvdd VDD VSS 10k
rvbias VBIAS VSS 500
rpgate PGATE VSS 10k
rpcasc PCASC VSS 10k
.ends
