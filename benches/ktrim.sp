ktrim, the output ratio at every code and the switching of each leg at twice the input
.param iref0=1.567n vout=1.6

* the input I_f follows absolute temperature; v(scale) doubles it for the leakage runs
vdd VDD 0 {vdd}
vscale scale 0 1
bin 0 sin i={v(scale)*iref0*(temper+273.15)/300.15}
vin sin IREF 0
vout1 IOUT1 0 {vout}
vout2 IOUT2 0 {vout}

* the code pins follow the binary digits of v(code), high at VDD
vcode code 0 0
b0 KTRIM0 0 v={vdd*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))}
b1 KTRIM1 0 v={vdd*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))}
b2 KTRIM2 0 v={vdd*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))}
b3 KTRIM3 0 v={vdd*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))}
b4 KTRIM4 0 v={vdd*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))}
b5 KTRIM5 0 v={vdd*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))}
b6 KTRIM6 0 v={vdd*(floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128))}

xdut VDD 0 IREF KTRIM0 KTRIM1 KTRIM2 KTRIM3 KTRIM4 KTRIM5 KTRIM6 IOUT1 IOUT2 ktrim

.control
* k at every code, the current sunk at IOUT1 over the input, in the lines trim_code that ophelin trims reads;
* every point is its own op, as the doubled-input points below are, so that the two sets differ by no solver path
let c = 0
while c < 128
  alter vcode dc = $&c
  op
  let r = -i(vout1)/i(vin)
  echo trim_code $&c $&r
  let c = c + 1
end

* the second output against the first at the top code, where the copies carry the most
let copies_pct = 100*(i(vout2)/i(vout1) - 1)
print copies_pct

* each leg switched on alone at twice the input, in the lines trim_double
alter vscale dc = 2
let c = 0
while c < 128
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
