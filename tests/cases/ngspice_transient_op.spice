* the square-root current with a capacitor, so that ngspice's transient fallback ends near the root
b1 a 0 i = sgn(v(a) - 1) * sqrt(abs(v(a) - 1))
c1 a 0 1n
.control
op
print v(a)
.endc
.end
