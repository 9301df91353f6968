lognotch, a trim at 27 C and 3.3 V and a change to 0 C and 3.0 V by alter, which leaves the nodeset at 3.3 V
.param vout=0.7
.include $ROOT/build/design/lognotch_params.spice
.include $ROOT/build/nodeset/lognotch_trim.spice

vdd VDD 0 {vdd}
bref 0 IREF i={iref0*(temper+273.15)/300.15}
bin 0 IIN i={i_f*(temper+273.15)/300.15}
vout IOUT 0 {vout}

vkcode kcode 0 {ktrim_code}
vfcode fcode 0 {ftrim_code}
bk0 KTRIM0 0 v={vdd*(floor((v(kcode)+0.5)/1)-2*floor((v(kcode)+0.5)/2))}
bk1 KTRIM1 0 v={vdd*(floor((v(kcode)+0.5)/2)-2*floor((v(kcode)+0.5)/4))}
bk2 KTRIM2 0 v={vdd*(floor((v(kcode)+0.5)/4)-2*floor((v(kcode)+0.5)/8))}
bk3 KTRIM3 0 v={vdd*(floor((v(kcode)+0.5)/8)-2*floor((v(kcode)+0.5)/16))}
bk4 KTRIM4 0 v={vdd*(floor((v(kcode)+0.5)/16)-2*floor((v(kcode)+0.5)/32))}
bk5 KTRIM5 0 v={vdd*(floor((v(kcode)+0.5)/32)-2*floor((v(kcode)+0.5)/64))}
bk6 KTRIM6 0 v={vdd*(floor((v(kcode)+0.5)/64)-2*floor((v(kcode)+0.5)/128))}
bf0 FTRIM0 0 v={vdd*(floor((v(fcode)+0.5)/1)-2*floor((v(fcode)+0.5)/2))}
bf1 FTRIM1 0 v={vdd*(floor((v(fcode)+0.5)/2)-2*floor((v(fcode)+0.5)/4))}
bf2 FTRIM2 0 v={vdd*(floor((v(fcode)+0.5)/4)-2*floor((v(fcode)+0.5)/8))}
bf3 FTRIM3 0 v={vdd*(floor((v(fcode)+0.5)/8)-2*floor((v(fcode)+0.5)/16))}
bf4 FTRIM4 0 v={vdd*(floor((v(fcode)+0.5)/16)-2*floor((v(fcode)+0.5)/32))}
bf5 FTRIM5 0 v={vdd*(floor((v(fcode)+0.5)/32)-2*floor((v(fcode)+0.5)/64))}

* reads back the temperature of the last op
btemp 0 temper_c i={temper}
rtemp temper_c 0 1

xdut VDD 0 IREF IIN IOUT KTRIM0 KTRIM1 KTRIM2 KTRIM3 KTRIM4 KTRIM5 KTRIM6
+ FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5 lognotch

.control
alter vfcode dc = 20
echo session op: ftrim 20 at 27 C and 3.3 V
op
rusage totiter time
option temp = 0
alter vdd dc = 3.0
echo session op: ftrim 20 at 0 C and 3.0 V by alter
op
rusage totiter time
let temp_c = v(temper_c)
let supply_v = v(vdd)
let idd_ua = -1e6*i(vdd)
print temp_c supply_v idd_ua
.endc
.end
