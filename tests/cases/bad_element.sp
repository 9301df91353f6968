deck with an element that names no model
v1 a 0 1
r1 a 0 1k
q1 a b c nomodel
.control
op
print v(a)
.endc
.end
