* nfet current mirror for the threshold weight tests, written as Hdl21 writes
.SUBCKT nmirror
+ IIN IOUT VSS
* No parameters

xDIODE
+ IIN IIN VSS VSS
+ sky130_fd_pr__nfet_g5v0d10v5
+ w='2.5' l='10' nf='1' mult='1'

xOUT
+ IOUT IIN VSS VSS
+ sky130_fd_pr__nfet_g5v0d10v5
+ w='2.5' l='10' nf='1' mult='1'

.ENDS
