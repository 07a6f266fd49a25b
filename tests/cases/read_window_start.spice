* stand-in for r2v whose V_mtj rises through the start of a window, as the whole circuit does after an R_mtj rise
* V_mtj is 100 mV but ramps from 40 mV at 58 ns to 120 mV at 62 ns, so it is 80 mV where the first 1 kohm window opens
* MCLK is that of read_nominal.spice
.subckt r2v VDD VSS VBIAS MTJ ITH MCLK
vmtj MTJ VSS pwl(0 0.1 57n 0.1 58n 0.04 62n 0.12 63n 0.1)
rvdd VDD VSS 5k
rvbias VBIAS VSS 500
rith ITH VSS 10k
vshape SHAPE VSS pwl(0 1 55n 1 56n 0 104n 0 104.5n 1 155n 1 156n 0 204n 0 204.5n 1 255n 1 256n 0 304n 0 304.5n 1)
bmclk MCLK VSS V = v(VDD, VSS) * v(SHAPE)
.ends
