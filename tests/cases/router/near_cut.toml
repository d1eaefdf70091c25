# The met1 pin already carries a via of its own net beside the via site that
# lies nearest the met2 pin, so the route must rise at another site to keep
# via.2 between the cuts
area = [-1.0, -1.0, 3.0, 4.5]

[[shape]]
layer = "met1"
box = [0.0, 0.0, 1.2, 0.6]
label = "A"

[[shape]]
layer = "via"
box = [0.6, 0.265, 0.75, 0.415]

[[shape]]
layer = "met2"
box = [0.545, 0.18, 0.805, 0.5]

[[shape]]
layer = "met2"
box = [0.36, 3.0, 0.56, 3.5]
label = "A"

[[net]]
name = "A"

[expect]
routed = ["A"]
