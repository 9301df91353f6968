rc step response over ten time constants
.param cap=1u
v1 a 0 pulse(0 1 0 1n 1n 1 2)
r1 a b 1k
c1 b 0 {cap}
.control
tran 10u 10m 0 10u uic
meas tran settled find v(b) at=10m
.endc
.end
