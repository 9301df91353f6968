pmos cascode, current from the well into the drain against V_SD
* a 2/6 pfet_g5v0d10v5 at about 1 nA, as the trim cells' cascodes run
vwell well 0 3.3
vs s 0 2.7
vg g 0 1.75
vd d 0 0.5
xm d g s well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=6 nf=1 ad='0.29*2' as='0.29*2' pd='2*(2+0.29)' ps='2*(2+0.29)'

.control
* the share of the drain current that the well supplies, at three source-drain voltages
op
let bulk_2p2_pct = 100*i(vwell)/i(vd)
let drain_na = 1e9*i(vd)
print bulk_2p2_pct drain_na
alter vd dc = 1.2
op
let bulk_1p5_pct = 100*i(vwell)/i(vd)
print bulk_1p5_pct
alter vd dc = 1.5
op
let bulk_1p2_pct = 100*i(vwell)/i(vd)
print bulk_1p2_pct
.endc
.end
