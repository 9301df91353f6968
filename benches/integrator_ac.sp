lossy integrator, pole, dc gain and excess phase at 50 Hz
.param iref0=1.567n vout=0.7

* ptat reference
vdd VDD 0 {vdd}
bref 0 IREF i={iref0*(temper+273.15)/300.15}
bin 0 IIN i={iref0*(temper+273.15)/300.15}
iac 0 IIN dc 0 ac 1
vout IOUT 0 {vout}
xdut VDD 0 IREF IIN IOUT lossy_integrator

* the ac sweep keeps the plot of its own op, so the input node needs no op of its own
.option keepopinfo

.control
* i(vout) is positive for current sourced by the cell into IOUT
ac dec 20 0.05 500
setplot previous
let input_v = v(xdut.vr) - v(xdut.a)
print input_v

setplot next
let h_mag = abs(i(vout))
let h_phase = 180/pi*cph(i(vout))
meas ac g find h_mag at=0.05
meas ac m find h_mag at=50
meas ac phase_50 find h_phase at=50

* a magnitude that has not fallen by 50 Hz fits no pole
if m < g
  let pole_hz = 50/sqrt((g/m)^2 - 1)
  let gain_err_pct = 100*(g - 1)
  let phase_deg = -phase_50 - 180/pi*atan(50/pole_hz)
  print pole_hz
  print gain_err_pct
  print phase_deg
else
  echo "Error: |H(50 Hz)| is not below |H(0.05 Hz)|, no pole fitted"
end
.endc
.end
