paper notch, ideal bipolar case, fine sweep about the recomputed f0
.param i_f=10u f0=83.4k bf=10000 vout=1.0
.model qnpn npn bf={bf}
.model qpnp pnp bf={bf}

vcc VCC 0 {vdd}
iin 0 IIN dc {i_f} ac 1
vout IOUT 0 {vout}
vf0 sense_f0 0 {f0}
xdut VCC 0 IIN IOUT paper_notch

.control
op
let iout_dc = i(vout)
print iout_dc

* vectors belong to the plot of their analysis, so every frequency is kept as a variable first
let fc = v(sense_f0)
let start = 0.9*fc
let stop = 1.1*fc
let tenth = fc/10
set fc = "$&fc"
set start = "$&start"
set stop = "$&stop"
set tenth = "$&tenth"

* the least gain must fall inside the sweep, which spans 10 % on either side
ac lin 4001 $start $stop
let h_mag = abs(i(vout))
set wr_vecnames
set wr_singlescale
wrdata notch.txt h_mag

ac lin 1 $tenth $tenth
let gain_tenth = abs(i(vout))
print gain_tenth
ac lin 1 $fc $fc
let gain_f0 = abs(i(vout))
print gain_f0
.endc
.end
