* BSIM4 model whose channel-length modulation coefficient is negative, which its parameter check refuses
.model badn nmos level=54 version=4.5 pclm=-0.5
vd d 0 1
vg g 0 1
m1 d g 0 0 badn l=1u w=1u
.control
op
let current = -i(vd)
print current
.endc
.end
