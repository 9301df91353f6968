nfet mirror on a level-1 stand-in for the kit device, output to input current ratio
.model standin nmos level=1 vto=0.7 kp=100u
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1 nf=1 mult=1
m1 d g s b standin w={w*1e-6} l={l*1e-6}
.ends

* xref is never stepped, so v(refin) is the nominal input voltage
iin 0 IIN 1u
vout IOUT 0 1
xdut IIN IOUT 0 nmirror
iref 0 REFIN 1u
vref REFOUT 0 1
xref REFIN REFOUT 0 nmirror

.control
op
let ratio = i(vout)/i(vref)
print ratio
.endc
.end
