points of least gain of a stand-in of lognotch on the ac bench's sweep
iac 0 IIN dc 0 ac 1
vout IOUT 0 0.7
xdut 0 0 0 IIN IOUT k0 k1 k2 k3 k4 k5 k6 f0 f1 f2 f3 f4 f5 lognotch
.control
ac dec 400 0.5 150
let hm = mag(i(vout))
let point = vector(length(hm))
let least = hm eq vecmin(hm)
let least_points = mean(least)*length(hm)
let first_least = vecmin(point + length(hm)*(1 - least))
let last_least = vecmax(point*least)
print least_points first_least last_least
.endc
.end
