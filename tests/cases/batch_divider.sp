resistive divider with its supply as a parameter
.param supply=2
v1 a 0 {supply}
r1 a b 1k
r2 b 0 1k
.control
op
let half = v(b)
print half
.endc
.end
