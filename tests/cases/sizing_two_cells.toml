# two cells of one design file, each with its own loop and a shared rail, for the sizing tests
cells = ["cell_k", "cell_a"]

[targets.cell_k]
margin = 0.75
figures = { k_gain_err_pct = 1.5 }

[targets.cell_a]
margin = 0.8
figures = { a_gain_err_pct = 3.0 }

[phase]
reference = "designs/lossy_integrator.toml"

[phase.cell_k]
budget_deg = 9.0

[phase.cell_a]
budget_deg = 4.5

[layout]
max_width = 13.0

[design.rail]
w = 10
l = 10

[design.gate_cap]
w = 10
l = 10

[design.cells.cell_k]
gain = [3, 2]

[design.cells.cell_k.loop]
device = "pfet_g5v0d10v5"
w = 5
l = 10
units = 1

[design.cells.cell_a]
gain = [1, 2]

[design.cells.cell_a.loop]
device = "pfet_g5v0d10v5"
w = 5
l = 10
units = 1

[[group]]
cell = "cell_k"
key = "cells.cell_k.loop"
role = "signal"
members = "xd[12][a-z]"
length = 20
phase_weight = 0.8

[[group]]
cell = "cell_k"
key = "rail"
role = "fixed"
members = "xr[0-9]"

[[group]]
cell = "cell_k"
key = "gate_cap"
role = "fixed"
members = "xc[a-z]"
gate_capacitor = true

[[group]]
cell = "cell_a"
key = "cells.cell_a.loop"
role = "signal"
members = "xd[12][a-z]"
length = 20

[[group]]
cell = "cell_a"
key = "rail"
role = "fixed"
members = "xr[0-9]"
