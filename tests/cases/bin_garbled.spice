.subckt lossy_integrator VDD VSS IREF IIN IOUT
xA IOUT IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5
.ends
