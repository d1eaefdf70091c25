# The pads, li1 columns and gate lines of a 0.42/0.15 matched pair before its
# straps, at the coordinates that matched_pair draws them: drain and source
# pads 0.37 um high and 0.52 um apart in the order DA, S, DB, S, DA, the A gate
# line in li1 below and the B gate line above.  Only the met1 track at 0.34 um
# crosses the pads, and every via site on it comes within m1.2 of the next
# pad, so the pads must grow down across the A gate line to a free track.
area = [-1.7, -1.4, 4.0, 2.2]

# Drain and source pads on their li1 columns, one mcon each
[[shape]]
layer = "met1"
box = [0.03, 0.025, 0.26, 0.395]
label = "DA"

[[shape]]
layer = "met1"
box = [0.51, 0.025, 0.74, 0.395]
label = "S"

[[shape]]
layer = "met1"
box = [1.03, 0.025, 1.26, 1.15]

[[shape]]
layer = "met1"
box = [1.55, 0.025, 1.78, 0.395]
label = "S"

[[shape]]
layer = "met1"
box = [2.03, 0.025, 2.26, 0.395]
label = "DA"

[[shape]]
layer = "li1"
box = [0.06, 0.045, 0.23, 0.375]

[[shape]]
layer = "li1"
box = [0.54, 0.045, 0.71, 0.375]

[[shape]]
layer = "li1"
box = [1.06, 0.045, 1.23, 0.375]

[[shape]]
layer = "li1"
box = [1.58, 0.045, 1.75, 0.375]

[[shape]]
layer = "li1"
box = [2.06, 0.045, 2.23, 0.375]

[[shape]]
layer = "mcon"
box = [0.06, 0.125, 0.23, 0.295]

[[shape]]
layer = "mcon"
box = [0.54, 0.125, 0.71, 0.295]

[[shape]]
layer = "mcon"
box = [1.06, 0.125, 1.23, 0.295]

[[shape]]
layer = "mcon"
box = [1.58, 0.125, 1.75, 0.295]

[[shape]]
layer = "mcon"
box = [2.06, 0.125, 2.23, 0.295]

# A gate line with its pad at the right, B gate line with its pad at the left
[[shape]]
layer = "li1"
box = [0.18, -0.36, 3.03, -0.19]

[[shape]]
layer = "mcon"
box = [2.69, -0.36, 2.86, -0.19]

[[shape]]
layer = "met1"
box = [2.59, -0.39, 2.96, -0.16]

[[shape]]
layer = "li1"
box = [-0.74, 0.61, 1.5, 0.78]

[[shape]]
layer = "mcon"
box = [-0.57, 0.61, -0.4, 0.78]

[[shape]]
layer = "met1"
box = [-0.67, 0.58, -0.3, 0.81]

[[net]]
name = "S"

[[net]]
name = "DA"

[expect]
routed = ["S", "DA"]
