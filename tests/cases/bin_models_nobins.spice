.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b
Msky130_fd_pr__pfet_g5v0d10v5 d g s b phv_model l = {l} w = {w}
.ends
.model phv_model.1 pmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5
