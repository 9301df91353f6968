lossy integrator, output noise from 0.5 Hz to 150 Hz with the input at I_f
.param iref0=1.567n vout=0.7

* ptat reference
vdd VDD 0 {vdd}
bref 0 IREF i={iref0*(temper+273.15)/300.15}
bin 0 iin_sense i={iref0*(temper+273.15)/300.15}
vin iin_sense IIN 0
iac 0 IIN dc 0 ac 1
vout IOUT 0 {vout}
xdut VDD 0 IREF IIN IOUT lossy_integrator

* the output current as a voltage for .noise
hsense sense 0 vout 1

.control
op
let i_f_a = i(vin)
print i_f_a
noise v(sense) iac lin 300 0.5 150
print onoise_total
let noise_pct = 100*onoise_total/op1.i_f_a
print noise_pct
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc
.end
