held voltage from a deck parameter
.param vout=0.7
vout IOUT 0 {vout}
rload IOUT 0 1meg
.control
op
let held = v(IOUT)
print held
.endc
.end
