translinear scalers, operating point of the pins, the rail, the follower and the loop devices
.param iref0=1.567n vout=0.7

* ptat reference, one for each cell
vdd VDD 0 {vdd}
brefk 0 IREFK i={iref0*(temper+273.15)/300.15}
bink 0 IINK i={iref0*(temper+273.15)/300.15}
voutk IOUTK 0 {vout}
xk VDD 0 IREFK IINK IOUTK tl_scaler_k
brefa 0 IREFA i={iref0*(temper+273.15)/300.15}
bina 0 IINA i={iref0*(temper+273.15)/300.15}
vouta IOUTA 0 {vout}
xa VDD 0 IREFA IINA IOUTA tl_scaler_a

.control
op
let k_iref_v = v(IREFK)
let k_iin_v = v(IINK)
let k_rail_v = v(VDD) - v(xk.vr)
let k_c_vr_mv = 1000*(v(xk.c) - v(xk.vr))
let k_a_v = v(xk.a)
let k_e_v = v(xk.e)
let k_f_v = v(xk.f)
let k_vsd_d1_mv = 1000*(v(xk.vr) - v(xk.d1))
let k_vsd_m3_mv = 1000*(v(xk.c) - v(xk.d3))
let k_vsd_d2_mv = 1000*(v(xk.c) - v(xk.d2))
let k_vsd_m4_mv = 1000*(v(xk.vr) - v(xk.d4))
let k_iout_na = 1e9*i(voutk)
print k_iref_v k_iin_v k_rail_v k_c_vr_mv k_a_v k_e_v k_f_v
print k_vsd_d1_mv k_vsd_m3_mv k_vsd_d2_mv k_vsd_m4_mv k_iout_na
let a_iref_v = v(IREFA)
let a_iin_v = v(IINA)
let a_rail_v = v(VDD) - v(xa.vr)
let a_c_vr_mv = 1000*(v(xa.c) - v(xa.vr))
let a_a_v = v(xa.a)
let a_e_v = v(xa.e)
let a_f_v = v(xa.f)
let a_vsd_d1_mv = 1000*(v(xa.vr) - v(xa.d1))
let a_vsd_m3_mv = 1000*(v(xa.c) - v(xa.d3))
let a_vsd_d2_mv = 1000*(v(xa.c) - v(xa.d2))
let a_vsd_m4_mv = 1000*(v(xa.vr) - v(xa.d4))
let a_iout_na = 1e9*i(vouta)
print a_iref_v a_iin_v a_rail_v a_c_vr_mv a_a_v a_e_v a_f_v
print a_vsd_d1_mv a_vsd_m3_mv a_vsd_d2_mv a_vsd_m4_mv a_iout_na
let supply_na = -1e9*i(vdd)
print supply_na
.endc
.end
