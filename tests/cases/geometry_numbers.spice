.subckt lossy_integrator VDD VSS IREF IIN IOUT
xA
+ IOUT IREF VDD VDD
+ sky130_fd_pr__pfet_g5v0d10v5
+ w=2.5 l=10 nf=1 ad=0.725 As=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
xC IIN IREF sky130_fd_pr__cap_mim_m3_1 w=30.15 l=3.015e1
xD IIN IREF lossy_integrator_core gain='2*k'
.ends
