* diode forced by 1 mA, which converges in a few iterations
i1 0 a 1m
d1 a 0 dmod
.model dmod d is=1e-14
.control
op
let forward = v(a)
echo "forward = $&forward"
tran 0.1n 2n
wrdata forward.txt v(a)
.endc
.end
