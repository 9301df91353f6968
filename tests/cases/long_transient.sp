transient of 1e10 time points, past the count limit
v1 a 0 sin(0 1 1k)
r1 a b 1k
c1 b 0 1u
.control
tran 1n 10 0 1n
.endc
.end
