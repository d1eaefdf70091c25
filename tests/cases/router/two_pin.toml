# Two met1 drain pads of one net, 5 um apart on open ground
area = [-1.0, -1.0, 7.0, 4.0]

[[shape]]
layer = "met1"
box = [0.0, 0.0, 0.23, 2.0]
label = "A"

[[shape]]
layer = "met1"
box = [5.0, 0.0, 5.23, 2.0]
label = "A"

[[net]]
name = "A"

[expect]
routed = ["A"]
