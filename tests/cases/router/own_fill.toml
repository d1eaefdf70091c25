# Nets A and B each run along one met1 track past a met1 strap of their own
# that lies 0.04 um from the wire, A's above its track and B's below.  The gap
# is under m1.2, so the router must fill it from the net's own shapes.
area = [-1.0, -1.0, 7.2, 3.0]

[[shape]]
layer = "met1"
box = [0.0, 0.25, 1.2, 0.48]
label = "A"

[[shape]]
layer = "met1"
box = [5.0, 0.25, 6.2, 0.48]
label = "A"

# Strap of A from its left pin, over the track at 0.34 um
[[shape]]
layer = "met1"
box = [1.0, 0.45, 3.0, 0.7]

[[shape]]
layer = "met1"
box = [0.0, 1.95, 1.2, 2.18]
label = "B"

[[shape]]
layer = "met1"
box = [5.0, 1.95, 6.2, 2.18]
label = "B"

# Strap of B from its right pin, under the track at 2.04 um
[[shape]]
layer = "met1"
box = [3.5, 1.6, 5.2, 1.93]

[[shape]]
layer = "met1"
box = [5.0, 1.6, 5.2, 2.0]

[[net]]
name = "A"

[[net]]
name = "B"

[expect]
routed = ["A", "B"]
