paper notch, ideal bipolar case, settled response to a sine of 0.1 I_f
.param i_f=10u fsig=83.4k bf=10000 vout=1.0
.model qnpn npn bf={bf}
.model qpnp pnp bf={bf}

vcc VCC 0 {vdd}
iin 0 IIN dc {i_f} sin({i_f} {0.1*i_f} {fsig})
vout IOUT 0 {vout}
xdut VCC 0 IIN IOUT paper_notch

* ophelin paper writes the step and stop time, since the control section cannot see .param
* and the length of every transient is counted before it runs
.control
tran TSTEP TSTOP 0 TSTEP
let iout = i(vout)
set wr_vecnames
set wr_singlescale
wrdata response.txt iout
.endc
.end
