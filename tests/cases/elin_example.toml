# a system like example 1 of the ELIN synthesis paper (section 5.1): a positive
# diagonal term, negative off-diagonal terms and a negative input term
[input]
name = "u"
dc = 1.0

[core]
unit = "1/s"
states = ["x1", "x2"]
input = "u"
a = [[-5.0, -3.0], [-2.0, 1.0]]
b = [-1.0, 2.0]
outputs = ["x1"]
c = [[1.0, 0.0]]
