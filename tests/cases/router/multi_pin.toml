# Four pins of one net, one on each routing layer
area = [-1.0, -1.0, 9.0, 7.0]

[[shape]]
layer = "li1"
box = [0.0, 0.0, 0.17, 1.0]
label = "A"

[[shape]]
layer = "met1"
box = [6.0, 0.0, 6.23, 1.5]
label = "A"

[[shape]]
layer = "met2"
box = [0.5, 4.5, 1.5, 4.8]
label = "A"

[[shape]]
layer = "met3"
box = [6.5, 5.0, 7.5, 5.6]
label = "A"

[[net]]
name = "A"

[expect]
routed = ["A"]
