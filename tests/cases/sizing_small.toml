# a loop, an input mirror, one bias mirror and the rails, for the sizing tests
cell = "lossy_integrator"

[targets]
margin = 0.9
figures = { gain_err_pct = 3.5, pole_hz = 3.0 }

[phase]
budget_deg = 4.0

[layout]
max_width = 13.0

[design.target]
f0 = 50.0
temp = 27.0

[design.loop]
device = "pfet_g5v0d10v5"
w = 5
l = 10
units = 2

[design.input_unit]
w = 2.5
l = 10
units = 2

[design.nmos_unit]
w = 2.5
l = 10
units = 2

[design.rail]
w = 10
l = 10

[[group]]
key = "loop"
role = "signal"
members = "xd[12][ab]"
length = 20

[[group]]
key = "input_unit"
role = "signal"
members = "xn(in|o)[ab]"
length = 20

# xnbn is drawn two units wide
[[group]]
key = "nmos_unit"
role = "bias"
members = "xn(ref|e)[ab]|xnbn"
length = 20

[[group]]
key = "rail"
role = "fixed"
members = "xr[0-9]"
