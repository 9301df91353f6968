* two subcircuits that both hold an instance xa, the first as Hdl21 writes it, the second as the plain writer
.SUBCKT inner
+ A B VSS
* No parameters

xA
+ A B VSS VSS
+ sky130_fd_pr__nfet_g5v0d10v5
+ w='2.5' l='10' nf='1' mult='1'

.ENDS

.subckt outer IN OUT VSS
xa IN OUT VSS inner
xb OUT IN VSS inner
.ends outer
