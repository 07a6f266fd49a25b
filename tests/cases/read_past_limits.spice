* stand-in for r2v just past every limit of the read rows
* V_mtj is 100 mV with a dip to 74.9 mV and a peak to 125.1 mV in the first window of each state
* each MCLK edge takes 1.2625 ns, so 10 to 90 % is 1.01 ns, and crosses half the supply 10.05 ns after its toggle
* VDD feeds 4813.26 ohm, so with the 75 uA of I_th the supply gives 3.3 V * (3.3 V / 4813.26 ohm + 75 uA) = 2.5100 mW
.subckt r2v VDD VSS VBIAS MTJ ITH MCLK
vmtj MTJ VSS pwl(0 0.1 69n 0.1 70n 0.0749 71n 0.1 79n 0.1 80n 0.1251 81n 0.1
+ 119n 0.1 120n 0.0749 121n 0.1 129n 0.1 130n 0.1251 131n 0.1)
rvdd VDD VSS 4813.26
rvbias VBIAS VSS 500
rith ITH VSS 10k
vshape SHAPE VSS pwl(0 1 59.41875n 1 60.68125n 0 109.41875n 0 110.68125n 1 159.41875n 1 160.68125n 0
+ 209.41875n 0 210.68125n 1 259.41875n 1 260.68125n 0 309.41875n 0 310.68125n 1)
bmclk MCLK VSS V = v(VDD, VSS) * v(SHAPE)
.ends
