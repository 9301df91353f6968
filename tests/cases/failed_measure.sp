measure outside the sweep
v1 a 0 1
r1 a 0 1k
.control
dc v1 0 1 0.1
meas dc level find v(a) at=5
print level
.endc
.end
