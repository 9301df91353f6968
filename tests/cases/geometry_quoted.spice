.subckt lossy_integrator VDD VSS IREF IIN IOUT
xA
+ IOUT IREF VDD VDD
+ sky130_fd_pr__pfet_g5v0d10v5
+ w='2.5' l=10 nf=1
xC IIN IREF sky130_fd_pr__cap_mim_m3_1 w=30.15 l=30.15
.ends
