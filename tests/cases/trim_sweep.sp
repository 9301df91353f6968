lognotch, an op at every code of each trim with the other at its default, all in one session from the trim start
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

xdut VDD 0 IREF IIN IOUT KTRIM0 KTRIM1 KTRIM2 KTRIM3 KTRIM4 KTRIM5 KTRIM6
+ FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5 lognotch

.control
let ftrim_default = @vfcode[dc]
let code = 0
while code < 64
  alter vfcode dc = $&code
  echo session op: ftrim $&code
  op
  rusage totiter time
  let code = code + 1
end
alter vfcode dc = $&ftrim_default

let code = 0
while code < 128
  alter vkcode dc = $&code
  echo session op: ktrim $&code
  op
  rusage totiter time
  let code = code + 1
end
.endc
.end
