one gaussian draw from the control section, which follows rndseed
v1 a 0 1
r1 a 0 1k
.control
op
let draw = sgauss(0)
print draw
.endc
.end
