* stand-in for r2v as read_nominal.spice with two glitches of MCLK: a low pulse at 20 ns, before the first toggle,
* and a high pulse at 170 ns, after the fall that follows the R_mtj rise at 150 ns
.subckt r2v VDD VSS VBIAS MTJ ITH MCLK
imtj VSS MTJ 0.2m
rvdd VDD VSS 5k
rvbias VBIAS VSS 500
rith ITH VSS 10k
vshape SHAPE VSS pwl(0 1 20n 1 20.5n 0 21n 0 21.5n 1 55n 1 56n 0 104n 0 104.5n 1 155n 1 156n 0
+ 170n 0 170.5n 1 171n 1 171.5n 0 204n 0 204.5n 1 255n 1 256n 0 304n 0 304.5n 1)
bmclk MCLK VSS V = v(VDD, VSS) * v(SHAPE)
.ends
