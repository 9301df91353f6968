lognotch, ops after code changes at 0 C and after a trim at 27 C and a change to 0 C and 3.0 V, in one session from the trim start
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
* code changes at 0 C: one step of each trim and both ends of its range. At ss and 0 C the k scalers leave
* regulation from KTRIM 123 up, where node f of each falls by more than a volt, so KTRIM stops at 121.
option temp = 0
let ftrim_default = @vfcode[dc]
let ktrim_default = @vkcode[dc]
let code = ftrim_default + 1
alter vfcode dc = $&code
echo session op: ftrim $&code
op
rusage totiter time
alter vfcode dc = 0
echo session op: ftrim 0
op
rusage totiter time
alter vfcode dc = 63
echo session op: ftrim 63
op
rusage totiter time
alter vfcode dc = $&ftrim_default
let code = ktrim_default + 1
alter vkcode dc = $&code
echo session op: ktrim $&code
op
rusage totiter time
alter vkcode dc = 0
echo session op: ktrim 0
op
rusage totiter time
alter vkcode dc = 121
echo session op: ktrim 121
op
rusage totiter time
alter vkcode dc = $&ktrim_default

* a trim at 27 C and 3.3 V, then 0 C and 3.0 V. The nodeset takes vdd when the deck is read, so the supply
* changes by alterparam and reset, which also restores the deck's temperature and the codes' sources.
option temp = 27
alter vfcode dc = 20
echo session op: ftrim 20 at 27 C and 3.3 V
op
rusage totiter time
alterparam vdd = 3.0
reset
option temp = 0
alter vfcode dc = 20
echo session op: ftrim 20 at 0 C and 3.0 V
op
rusage totiter time
let temp_c = v(temper_c)
let supply_v = v(vdd)
print temp_c supply_v
.endc
.end
