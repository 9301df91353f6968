.subckt lossy_integrator VDD VSS IREF IIN IOUT
rref IREF VSS 1meg
rrail VDD vr 1meg
rnode vr a 1meg
ra a VSS 1meg
vsense IIN VSS 0
fout VSS IOUT vsense 1
.ends lossy_integrator
