* stand-in for r2v_conveyor: 138.05 mV behind 100 ohm from 0.5 us, so V_mtj ends at 115.0 mV
* with 500 ohm and at 125.5 mV, just outside the band, with 1 kohm
.subckt r2v_conveyor VDD VSS VBIAS MTJ PGATE PCASC
vdrive DRIVE VSS pwl(0 0 0.5u 0 0.500001u 0.13805)
rdrive DRIVE MTJ 100
rvdd VDD VSS 10k
rvbias VBIAS VSS 500
rpgate PGATE VSS 10k
rpcasc PCASC VSS 10k
.ends
