* run at ff, 3.6 V, 125 C, res low, cap low
.option seed=1
.temp 125
.param vdd=3.6
.include cells.spice
xr2v VDD GND VBIAS MTJ ITH MCLK r2v
Vdd VDD GND {vdd}
Vbias VBIAS GND 0.1
Bmtj MTJ GND I = v(MTJ) / (500 + 500 * v(STATE)) m=1
Vstate STATE GND pwl(0 0 49.5n 0 50n 0.5 50.5n 1 60n 1 99.5n 1  100n 0.5 100.5n 0)
.option klu reltol=1e-4
.control
tran 0.2n 350n
let end_time = 0
meas tran vmtj_500_1_max max v(mtj) from=110n to=150.001n
print vmtj_500_max_mv
.endc
.end
