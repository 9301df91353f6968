translinear scalers, small-signal gain at 10 Hz and dc ratio
.param iref0=1.567n vout=0.7

* ptat reference, one for each cell
vdd VDD 0 {vdd}
brefk 0 IREFK i={iref0*(temper+273.15)/300.15}
bink 0 sk i={iref0*(temper+273.15)/300.15}
vink sk IINK 0
iack 0 IINK dc 0 ac 1
voutk IOUTK 0 {vout}
xk VDD 0 IREFK IINK IOUTK tl_scaler_k
brefa 0 IREFA i={iref0*(temper+273.15)/300.15}
bina 0 sa i={iref0*(temper+273.15)/300.15}
vina sa IINA 0
iaca 0 IINA dc 0 ac 1
vouta IOUTA 0 {vout}
xa VDD 0 IREFA IINA IOUTA tl_scaler_a

* the ac sweep keeps the plot of its own op, so the dc ratios need no op of their own; the op costs a
* gmin stepping each time
.option keepopinfo

.control
* i(vout) is positive for current sourced by the cell into IOUT
ac dec 20 1 100
setplot previous
let k_dc = i(voutk)/i(vink)
let a_dc = i(vouta)/i(vina)
let k_dc_err_pct = 100*(k_dc/1.5 - 1)
let a_dc_err_pct = 100*(a_dc/0.5 - 1)
print k_dc_err_pct
print a_dc_err_pct

setplot next
let k_mag = abs(i(voutk))
let a_mag = abs(i(vouta))
let k_lag = -180/pi*cph(i(voutk))
let a_lag = -180/pi*cph(i(vouta))
meas ac k_gain find k_mag at=10
meas ac a_gain find a_mag at=10
meas ac k_lag_50_deg find k_lag at=50
meas ac a_lag_50_deg find a_lag at=50
let k_gain_err_pct = 100*(k_gain/1.5 - 1)
let a_gain_err_pct = 100*(a_gain/0.5 - 1)
print k_gain_err_pct
print a_gain_err_pct
.endc
.end
