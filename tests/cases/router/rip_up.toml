# Four nets in a small area under two met2 plates and a met3 plate of another
# net.  Routed in the given order one of them is shut in, so it must be ripped
# up and routed first.
area = [-0.5, -0.5, 4.5, 3.5]

[[shape]]
layer = "met1"
box = [2.365, 0.05, 2.595, 0.65]
label = "N0"

[[shape]]
layer = "met1"
box = [3.605, 1.925, 3.835, 2.525]
label = "N0"

[[shape]]
layer = "met1"
box = [1.025, 0.63, 1.255, 1.23]
label = "N1"

[[shape]]
layer = "met1"
box = [2.85, 1.14, 3.08, 1.74]
label = "N1"

[[shape]]
layer = "met1"
box = [2.245, 1.64, 2.475, 2.24]
label = "N2"

[[shape]]
layer = "met1"
box = [1.46, 2.34, 1.69, 2.94]
label = "N2"

[[shape]]
layer = "met1"
box = [1.68, 0.675, 1.91, 1.275]
label = "N3"

[[shape]]
layer = "met1"
box = [3.645, 0.94, 3.875, 1.54]
label = "N3"

[[shape]]
layer = "met2"
box = [0.465, 0.76, 1.465, 3.41]

[[shape]]
layer = "met3"
box = [0.105, 0.005, 2.525, 0.51]

[[shape]]
layer = "met2"
box = [2.305, 0.205, 5.005, 1.115]

[[net]]
name = "N0"

[[net]]
name = "N1"

[[net]]
name = "N2"

[[net]]
name = "N3"

[expect]
routed = ["N0", "N1", "N2", "N3"]
