# the KHN notch at Q = 1 written as one system, with no core split
[target]
f0 = 50.0
q = 1.0

[input]
name = "u"
dc = 1.0

# x1' = w0 ((k - 1) x1 - k x2 + u), x2' = w0 (x1 - x2), k = 1
[core]
unit = "w0"
states = ["x1", "x2"]
input = "u"
a = [[0.0, -1.0], [1.0, -1.0]]
b = [1.0, 0.0]
outputs = ["x1", "x2"]
c = [[1.0, 0.0], [0.0, 1.0]]

[network]
output = "y"

[network.scalers]
a1 = { input = "x1", gain = 1.0 }
a2 = { input = "x2", gain = 1.0 }

[network.sums]
y = ["u", "-a1", "a2"]
