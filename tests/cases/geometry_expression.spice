.subckt lossy_integrator VDD VSS IREF IIN IOUT
xA IOUT IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=10 nf=1 ad=0.725 As=0.725
xB IIN IREF VSS VSS sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10 nf=1 ad='int((nf+1)/2) * w/nf * 0.29' As=1.45
.ends
