* stand-in for r2v_conveyor: 0.2 mA into MTJ with a 0.2 ns glitch 0.2 ns inside or outside a window edge
* toggles at 50, 100, ... ns, 1 kohm windows 60-100, 160-200, 260-300 ns, 500 ohm windows 110-150, 210-250, 310-350 ns
.subckt r2v_conveyor VDD VSS VBIAS MTJ PGATE PCASC
imtj VSS MTJ pwl(0 0.2m
+ 60.1n 0.2m 60.2n 0.1m 60.3n 0.2m
+ 109.7n 0.2m 109.8n 0.8m 109.9n 0.2m
+ 149.7n 0.2m 149.8n 0.1m 149.9n 0.2m
+ 159.7n 0.2m 159.8n 0.05m 159.9n 0.2m
+ 200.1n 0.2m 200.2n 0.6m 200.3n 0.2m
+ 210.1n 0.2m 210.2n 0.5m 210.3n 0.2m
+ 250.1n 0.2m 250.2n 0.05m 250.3n 0.2m
+ 299.7n 0.2m 299.8n 0.3m 299.9n 0.2m)
rvdd VDD VSS 10k
rvbias VBIAS VSS 500
rpgate PGATE VSS 10k
rpcasc PCASC VSS 10k
.ends
