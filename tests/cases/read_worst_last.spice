* stand-in for r2v whose worst figures come at the last toggle of each direction and in the last window of each state
* after the R_mtj rise at 250 ns MCLK falls in 1.125 ns (0.9 ns from 90 to 10 %) through half the supply at 257 ns,
* after the earlier rises in 0.625 ns (0.5 ns) at 5 ns; after the fall at 300 ns it rises in 0.875 ns (0.7 ns) at 306 ns,
* after the earlier falls in 0.375 ns (0.3 ns) at 4 ns
* V_mtj dips to 90 mV and peaks at 110 mV in the last 1 kohm window, 95 and 105 mV in the others,
* and to 80 and 120 mV in the last 500 ohm window, 85 and 115 mV in the others
.subckt r2v VDD VSS VBIAS MTJ ITH MCLK
vmtj MTJ VSS pwl(0 0.1 69n 0.1 70n 0.095 71n 0.1 79n 0.1 80n 0.105 81n 0.1
+ 119n 0.1 120n 0.085 121n 0.1 129n 0.1 130n 0.115 131n 0.1
+ 169n 0.1 170n 0.095 171n 0.1 179n 0.1 180n 0.105 181n 0.1
+ 219n 0.1 220n 0.085 221n 0.1 229n 0.1 230n 0.115 231n 0.1
+ 269n 0.1 270n 0.090 271n 0.1 279n 0.1 280n 0.110 281n 0.1
+ 319n 0.1 320n 0.080 321n 0.1 329n 0.1 330n 0.120 331n 0.1)
rvdd VDD VSS 5k
rvbias VBIAS VSS 500
rith ITH VSS 10k
vshape SHAPE VSS pwl(0 1 54.6875n 1 55.3125n 0 103.8125n 0 104.1875n 1 154.6875n 1 155.3125n 0
+ 203.8125n 0 204.1875n 1 256.4375n 1 257.5625n 0 305.5625n 0 306.4375n 1)
bmclk MCLK VSS V = v(VDD, VSS) * v(SHAPE)
.ends
