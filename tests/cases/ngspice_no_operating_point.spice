* square-root current about which Newton's method cycles, so no operating point converges
b1 a 0 i = sgn(v(a) - 1) * sqrt(abs(v(a) - 1))
.control
op
print v(a)
.endc
.end
