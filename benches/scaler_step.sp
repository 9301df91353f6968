translinear scalers, overshoot of the output after a step of a tenth of the input
.param iref0=1.567n vout=0.7

* ptat reference, one for each cell
vdd VDD 0 {vdd}
brefk 0 IREFK i={iref0*(temper+273.15)/300.15}
bink 0 IINK i={iref0*(temper+273.15)/300.15}
istepk 0 IINK pulse(0 {0.1*iref0} 1m 1u 1u 10m 20m)
voutk IOUTK 0 {vout}
xk VDD 0 IREFK IINK IOUTK tl_scaler_k
brefa 0 IREFA i={iref0*(temper+273.15)/300.15}
bina 0 IINA i={iref0*(temper+273.15)/300.15}
istepa 0 IINA pulse(0 {0.1*iref0} 1m 1u 1u 10m 20m)
vouta IOUTA 0 {vout}
xa VDD 0 IREFA IINA IOUTA tl_scaler_a

.control
tran 2u 3m
meas tran k_before find i(voutk) at=0.99m
meas tran k_peak max i(voutk) from=1m to=3m
meas tran k_after find i(voutk) at=2.9m
meas tran a_before find i(vouta) at=0.99m
meas tran a_peak max i(vouta) from=1m to=3m
meas tran a_after find i(vouta) at=2.9m
let k_overshoot_pct = 100*(k_peak - k_after)/(k_after - k_before)
let a_overshoot_pct = 100*(a_peak - a_after)/(a_after - a_before)
print k_overshoot_pct a_overshoot_pct
.endc
.end
