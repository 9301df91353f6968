[cells.small]
pin = "STRIM"
bits = 3
reference = 10
base = 8
copy = 1
turn = [1, 1]
sub = 2
centre = 4
