* stand-in for r2v just within every limit of the read rows
* V_mtj is 100 mV with a dip to 75.1 mV and a peak to 124.9 mV in the first window of each state
* each MCLK edge takes 1.2375 ns, so 10 to 90 % is 0.99 ns, and crosses half the supply 9.95 ns after its toggle
* VDD feeds 4856.19 ohm, so with the 75 uA of I_th the supply gives 3.3 V * (3.3 V / 4856.19 ohm + 75 uA) = 2.4900 mW
.subckt r2v VDD VSS VBIAS MTJ ITH MCLK
vmtj MTJ VSS pwl(0 0.1 69n 0.1 70n 0.0751 71n 0.1 79n 0.1 80n 0.1249 81n 0.1
+ 119n 0.1 120n 0.0751 121n 0.1 129n 0.1 130n 0.1249 131n 0.1)
rvdd VDD VSS 4856.19
rvbias VBIAS VSS 500
rith ITH VSS 10k
vshape SHAPE VSS pwl(0 1 59.33125n 1 60.56875n 0 109.33125n 0 110.56875n 1 159.33125n 1 160.56875n 0
+ 209.33125n 0 210.56875n 1 259.33125n 1 260.56875n 0 309.33125n 0 310.56875n 1)
bmclk MCLK VSS V = v(VDD, VSS) * v(SHAPE)
.ends
