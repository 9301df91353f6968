lossy integrator, pole, dc gain and excess phase at 50 Hz
.param iref0=0.785n
vdd VDD 0 {vdd}
bref 0 IREF i={iref0*(temper+273.15)/300.15}
bin 0 IIN i={iref0*(temper+273.15)/300.15}
iac 0 IIN dc 0 ac 1
vout IOUT 0 0.7
xdut VDD 0 IREF IIN IOUT lossy_integrator
.control
op
let vin_node = v(xdut.vr) - v(xdut.a)
print vin_node
print i(vout)
ac dec 20 0.05 5k
let mag = abs(i(vout))
meas ac f3 when mag=0.70710678
.endc
.end
