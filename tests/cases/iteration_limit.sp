diode started at 10 V, which needs about 320 newton iterations to settle
.option itl1=100 gminsteps=0 srcsteps=0
.model dd d is=1e-14
v1 a 0 5
r1 a b 1k
d1 b 0 dd
.nodeset v(b)=10
.control
op
let vd = v(b)
print vd
.endc
.end
