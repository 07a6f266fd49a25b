* stand-in for r2v with the sense of MCLK swapped: it rises 5 to 6 ns after each R_mtj rise and falls 4 to 4.5 ns
* after each R_mtj fall, so every toggle gives an edge of the wrong direction
.subckt r2v VDD VSS VBIAS MTJ ITH MCLK
imtj VSS MTJ 0.2m
rvdd VDD VSS 5k
rvbias VBIAS VSS 500
rith ITH VSS 10k
vshape SHAPE VSS pwl(0 0 55n 0 56n 1 104n 1 104.5n 0 155n 0 156n 1 204n 1 204.5n 0 255n 0 256n 1 304n 1 304.5n 0)
bmclk MCLK VSS V = v(VDD, VSS) * v(SHAPE)
.ends
