* stand-in for r2v: 0.2 mA into MTJ, so V_mtj = 0.2 mA * R_mtj, and MCLK a PWL fraction of the supply
* MCLK falls from 5 to 6 ns after each R_mtj rise and rises from 4 to 4.5 ns after each R_mtj fall
* VDD feeds 5 kohm, so with the 75 uA of I_th the supply gives 3.3 V * (3.3 V / 5 kohm + 75 uA) = 2.4255 mW
.subckt r2v VDD VSS VBIAS MTJ ITH MCLK
imtj VSS MTJ 0.2m
rvdd VDD VSS 5k
rvbias VBIAS VSS 500
rith ITH VSS 10k
vshape SHAPE VSS pwl(0 1 55n 1 56n 0 104n 0 104.5n 1 155n 1 156n 0 204n 0 204.5n 1 255n 1 256n 0 304n 0 304.5n 1)
bmclk MCLK VSS V = v(VDD, VSS) * v(SHAPE)
.ends
