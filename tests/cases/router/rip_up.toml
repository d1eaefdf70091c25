# Three nets in a small area under two met2 plates of another net.  Routed in
# the given order the last one is shut in, so it must be ripped up and routed
# first.
area = [-0.5, -0.5, 4.5, 3.5]

[[shape]]
layer = "met1"
box = [2.805, 0.805, 3.035, 1.405]
label = "N0"

[[shape]]
layer = "met1"
box = [0.675, 1.425, 0.905, 2.025]
label = "N0"

[[shape]]
layer = "met1"
box = [3.64, 1.365, 3.87, 1.965]
label = "N1"

[[shape]]
layer = "met1"
box = [1.545, 2.03, 1.775, 2.63]
label = "N1"

[[shape]]
layer = "met1"
box = [2.23, 0.42, 2.46, 1.02]
label = "N2"

[[shape]]
layer = "met1"
box = [3.365, 0.275, 3.595, 0.875]
label = "N2"

[[shape]]
layer = "met2"
box = [2.52, 1.66, 3.575, 4.11]

[[shape]]
layer = "met2"
box = [2.615, 1.42, 4.32, 2.475]

[[net]]
name = "N0"

[[net]]
name = "N1"

[[net]]
name = "N2"

[expect]
routed = ["N0", "N1", "N2"]
