loop device at the bench current, gm and drain current of its two units
.param iref=0.7823n vsd=0.2

* the gate follows the drain, so the two units sink iref at the set source-drain voltage
vs s 0 {vdd}
vref s dref {vsd}
idrain d 0 {iref}
egate g 0 d dref 1e6
x1 d g s s sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10
x2 d g s s sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10

.control
op
let gm_s = @m.x1.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.x2.msky130_fd_pr__pfet_g5v0d10v5[gm]
let id_a = @m.x1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.x2.msky130_fd_pr__pfet_g5v0d10v5[id]
print gm_s id_a
.endc
.end
