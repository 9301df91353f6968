lossy integrator, operating point of the pins, the rail and the loop devices
.param iref0=1.567n vout=0.7

* ptat reference
vdd VDD 0 {vdd}
bref 0 IREF i={iref0*(temper+273.15)/300.15}
bin 0 IIN i={iref0*(temper+273.15)/300.15}
vout IOUT 0 {vout}
xdut VDD 0 IREF IIN IOUT lossy_integrator

.control
op
let iref_v = v(IREF)
let iin_v = v(IIN)
let rail_v = v(VDD) - v(xdut.vr)
let c_vr_uv = 1e6*(v(xdut.c) - v(xdut.vr))
let vb_v = v(xdut.vr) - v(xdut.vb)
let vsd_d1_mv = 1000*(v(xdut.vr) - v(xdut.d1))
let vsd_m3_mv = 1000*(v(xdut.c) - v(xdut.d3))
let vsd_d2_mv = 1000*(v(xdut.c) - v(xdut.d2))
let vsd_m4_mv = 1000*(v(xdut.vr) - v(xdut.d4))
let supply_na = -1e9*i(vdd)
let iout_na = 1e9*i(vout)
print iref_v iin_v rail_v c_vr_uv vb_v
print vsd_d1_mv vsd_m3_mv vsd_d2_mv vsd_m4_mv
print supply_na iout_na
.endc
.end
