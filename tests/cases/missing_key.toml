[target]
f0 = 50.0
temp = 27.0

[kit]
name = "sky130A"
corner = "tt"

[capacitor]
device = "cap_mim_m3_1"
w = 30.0
l = 30.0

[loop]
device = "pfet_g5v0d10v5"
w = 5.0
l = 10.0
units = 2
vsd = 0.2
