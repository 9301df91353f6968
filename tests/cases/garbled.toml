[target]
f0 = 50.0
temp = 27.0

[kit
name = "sky130A"
