# every sign test holds, but A = w0 [[-1, 1], [1, -1]] is singular
[target]
f0 = 50.0

[input]
name = "u"
dc = 1.0

[core]
unit = "w0"
states = ["x1", "x2"]
input = "u"
a = [[-1.0, 1.0], [1.0, -1.0]]
b = [1.0, 0.0]
outputs = ["x1"]
c = [[1.0, 0.0]]
