# a lone lossless integrator, x' = w0 u
[target]
f0 = 50.0

[input]
name = "u"
dc = 1.0

[core]
unit = "w0"
states = ["x1"]
input = "u"
a = [[0.0]]
b = [1.0]
outputs = ["x1"]
c = [[1.0]]
