* read-style deck whose transient falls short of the time that its figures need
v1 a 0 pulse(0 1 1n 0.1n 0.1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
tran 0.1n 10n
let end_time = time[length(time) - 1]
if end_time ge 20n
meas tran delay when v(b)=0.5 rise=1
print delay
wrdata edge.txt v(b)
else
echo the transient stopped at $&end_time s, so no figure is printed
end
.endc
.end
