* a crossing that never happens
v1 a 0 pulse(0 1 1n 0.1n 0.1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
tran 0.1n 10n
meas tran delay when v(b)=2 rise=1
let delay_ns = delay * 1e9
print delay_ns
.endc
.end
