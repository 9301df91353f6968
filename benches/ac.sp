lognotch, notch frequency and depth at the nominal and the 6/5 reference current, and the passband gain
.include $ROOT/build/design/lognotch_params.spice
* a start for every op, from ophelin nodeset; without it ngspice reaches the op only by gmin stepping
.include $ROOT/build/nodeset/lognotch.spice

* supply and ptat reference; v(scale) scales only the reference, 6/5 for the 60 Hz notch. They stay ahead of
* the include, because ngspice numbers the nodes in the order they first appear and another order moves the op
* within its tolerance, and the depth by up to 0.01 dB.
vdd VDD 0 {vdd}
vscale scale 0 1
bref 0 IREF i={v(scale)*iref0*(temper+273.15)/300.15}

* input, IOUT hold and code pins, as in every bench of the block, and 1 A of ac input
.include $ROOT/benches/lognotch_sources.sp
iac 0 IIN dc 0 ac 1

xdut VDD 0 IREF IIN IOUT KTRIM0 KTRIM1 KTRIM2 KTRIM3 KTRIM4 KTRIM5 KTRIM6
+ FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5 lognotch

.control
* i(vout) is the current sourced by the block into IOUT, so with 1 A of ac input it is the gain.
* The notch is found on a sweep from 0.5 Hz to 150 Hz in 0.58 % steps, well wide of the faults' notches
* (26 Hz and up). Near it the gain is a straight line in frequency, so the least gain and its frequency come
* from the line through the least point and its lower neighbour, both complex. A least gain on an end
* point of the sweep is no notch, and no figure is printed.

* passband gain, on the sweep of the 50 Hz notch
ac dec 400 0.5 150
let hm = mag(i(vout))
meas ac g05 find hm at=0.5
meas ac g150 find hm at=150
meas ac g50 find hm at=50
let gain_0p5_db = 20*log10(g05)
let gain_150_db = 20*log10(g150)
let gain_50_db = 20*log10(g50)
print gain_0p5_db gain_150_db gain_50_db

* both notches by one search, the 60 Hz one with the reference scaled by 6/5 and its figures named _60
foreach notch 50 60
  set tag = ""
  if $notch = 60
    set tag = _60
    alter vscale dc = 1.2
    ac dec 400 0.5 150
  end
  let h = i(vout)
  let hm = mag(h)
  let f = real(frequency)
  let last = length(hm) - 1
  * the least point; of equal least points the one of lowest frequency
  let best = vecmin(vector(length(hm)) + length(hm)*(hm ne vecmin(hm)))
  if best = 0 | best = last
    echo "Error: the least gain of the $notch Hz sweep lies at an end of it, so there is no notch"
  else
    let near = best + 1
    if hm[best - 1] < hm[best + 1]
      let near = best - 1
    end
    let slope = (h[near] - h[best])/(f[near] - f[best])
    let sr = real(slope)
    let si = imag(slope)
    let hr = real(h[best])
    let hi = imag(h[best])
    let shift = -(sr*hr + si*hi)/(sr^2 + si^2)
    let f0{$tag}_hz = f[best] + shift
    let depth{$tag}_db = -20*log10(abs(sr*hi - si*hr)/sqrt(sr^2 + si^2))
    print f0{$tag}_hz depth{$tag}_db
  end
end
.endc
.end
