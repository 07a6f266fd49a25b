* stand-in for r2v whose worst figures come at the first toggle of each direction and in the first window of each state
* after the R_mtj rise at 50 ns MCLK falls in 1.125 ns (0.9 ns from 90 to 10 %) through half the supply at 57 ns,
* after the later rises in 0.625 ns (0.5 ns) at 5 ns; after the fall at 100 ns it rises in 0.875 ns (0.7 ns) at 106 ns,
* after the later falls in 0.375 ns (0.3 ns) at 4 ns
* V_mtj dips to 90 mV and peaks at 110 mV in the first 1 kohm window, 95 and 105 mV in the others,
* and to 80 and 120 mV in the first 500 ohm window, 85 and 115 mV in the others
.subckt r2v VDD VSS VBIAS MTJ ITH MCLK
vmtj MTJ VSS pwl(0 0.1 69n 0.1 70n 0.090 71n 0.1 79n 0.1 80n 0.110 81n 0.1
+ 119n 0.1 120n 0.080 121n 0.1 129n 0.1 130n 0.120 131n 0.1
+ 169n 0.1 170n 0.095 171n 0.1 179n 0.1 180n 0.105 181n 0.1
+ 219n 0.1 220n 0.085 221n 0.1 229n 0.1 230n 0.115 231n 0.1
+ 269n 0.1 270n 0.095 271n 0.1 279n 0.1 280n 0.105 281n 0.1
+ 319n 0.1 320n 0.085 321n 0.1 329n 0.1 330n 0.115 331n 0.1)
rvdd VDD VSS 5k
rvbias VBIAS VSS 500
rith ITH VSS 10k
vshape SHAPE VSS pwl(0 1 56.4375n 1 57.5625n 0 105.5625n 0 106.4375n 1 154.6875n 1 155.3125n 0
+ 203.8125n 0 204.1875n 1 254.6875n 1 255.3125n 0 303.8125n 0 304.1875n 1)
bmclk MCLK VSS V = v(VDD, VSS) * v(SHAPE)
.ends
