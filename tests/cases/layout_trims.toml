
[kit]
name = "sky130A"
corner = "tt"

[cells.ftrim]
pin = "FTRIM"
bits = 6
reference = 10
base = 9
copy = 2
turn = [2, 2]
sub = 18
centre = 31
outputs = []

[cells.ktrim]
pin = "KTRIM"
bits = 7
reference = 8
base = 7
copy = 2
turn = [4, 1]
sub = 8
centre = 80
outputs = ["IOUT1", "IOUT2"]
output_units = 2

[nmos_unit]
w = 6
l = 10

[output_unit]
w = 12
l = 20

[leg_unit]
w = 2
l = 20

[nmos_cascode]
w = 1.2
l = 2.5
leg_w_per_unit = 0.18
leg_w_min = 0.5
leg_w_max = 12

[pmos_cascode]
w = 2
l = 6

[cascode_bias]
nmos_feed_w = 4.4
pmos_feed_w = 1.2

[level_shift]
diodes = 1
w = 2
l = 2.5

[switch_on]
w = 1.5
l = 1.5

[switch_off]
w = 0.5
l = 3
