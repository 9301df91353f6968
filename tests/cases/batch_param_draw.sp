one gaussian draw in a parameter, which follows the deck's seed option
.param draw=agauss(0, 1, 1)
v1 a 0 {draw}
r1 a 0 1k
.control
op
let level = v(a)
print level
.endc
.end
