# A supply net with 0.6 um wires beside a signal net
area = [-1.0, -1.0, 9.0, 6.0]

[[shape]]
layer = "met1"
box = [0.0, 0.0, 1.0, 0.6]
label = "VDD"

[[shape]]
layer = "met1"
box = [6.0, 3.0, 7.0, 3.6]
label = "VDD"

[[shape]]
layer = "met1"
box = [0.0, 3.0, 0.23, 4.0]
label = "A"

[[shape]]
layer = "met1"
box = [6.0, 0.0, 6.23, 1.0]
label = "A"

[[net]]
name = "A"

[[net]]
name = "VDD"
width = 0.6

[expect]
routed = ["A", "VDD"]
