lognotch, supply current with the input at I_f
.include $ROOT/build/design/lognotch_params.spice
* a start for every op, from ophelin nodeset; without it ngspice reaches the op only by gmin stepping
.include $ROOT/build/nodeset/lognotch.spice

* supply and ptat reference, ahead of the include as in the ac bench
vdd VDD 0 {vdd}
bref 0 IREF i={iref0*(temper+273.15)/300.15}

* input, IOUT hold and code pins, as in every bench of the block
.include $ROOT/benches/lognotch_sources.sp

xdut VDD 0 IREF IIN IOUT KTRIM0 KTRIM1 KTRIM2 KTRIM3 KTRIM4 KTRIM5 KTRIM6
+ FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5 lognotch

.control
* i(vdd) is negative for the current that the supply sources
op
let idd_ua = -1e6*i(vdd)
print idd_ua
.endc
.end
