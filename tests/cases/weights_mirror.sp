nfet mirror at 1 nA, output to input current ratio and the output device's gm and id
iin 0 IIN 1n
vout IOUT 0 1
xdut IIN IOUT 0 nmirror

.control
op
* i(vout) is negative for current sunk by the output device
let ratio_pct = -100*i(vout)/@iin[dc]
let gm_out = @m.xdut.xout.msky130_fd_pr__nfet_g5v0d10v5[gm]
let id_out = @m.xdut.xout.msky130_fd_pr__nfet_g5v0d10v5[id]
print ratio_pct
print gm_out
print id_out
.endc
.end
