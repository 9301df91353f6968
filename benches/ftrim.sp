ftrim, the output ratio at every code and the switching of each leg at twice the input
.param iref0=1.26n vdrop=0.7

* the input I_REF follows absolute temperature; v(scale) doubles it for the leakage runs
vdd VDD 0 {vdd}
vscale scale 0 1
bin 0 sin i={v(scale)*iref0*(temper+273.15)/300.15}
vin sin IREF 0
vout1 IOUT 0 {vdd-vdrop}

* the code pins follow the binary digits of v(code), high at VDD
vcode code 0 0
b0 FTRIM0 0 v={vdd*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))}
b1 FTRIM1 0 v={vdd*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))}
b2 FTRIM2 0 v={vdd*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))}
b3 FTRIM3 0 v={vdd*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))}
b4 FTRIM4 0 v={vdd*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))}
b5 FTRIM5 0 v={vdd*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))}

xdut VDD 0 IREF FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5 IOUT ftrim

.control
* the ratio at every code, the current sunk at IOUT over the input, in the lines trim_code that ophelin trims reads;
* every point is its own op, as the doubled-input points below are, so that the two sets differ by no solver path
let c = 0
while c < 64
  alter vcode dc = $&c
  op
  let r = -i(vout1)/i(vin)
  echo trim_code $&c $&r
  let c = c + 1
end

* each leg switched on alone at twice the input, in the lines trim_double
alter vscale dc = 2
let c = 0
while c < 64
  alter vcode dc = $&c
  op
  let r = -i(vout1)/i(vin)
  echo trim_double $&c $&r
  if c = 0
    let c = 1
  else
    let c = 2*c
  end
end
.endc
.end
