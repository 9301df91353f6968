lossy integrator, output current measured outside its sweep
.param iref0=0.7823n vout=0.7

vdd VDD 0 {vdd}
bref 0 IREF i={iref0}
bin 0 IIN i={iref0}
vout IOUT 0 {vout}
xdut VDD 0 IREF IIN IOUT lossy_integrator

.control
dc vout 0.6 0.8 0.1
meas dc iout find i(vout) at=5
print iout
.endc
.end
