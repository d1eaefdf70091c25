# A met1 pin on the track at 1.7 um and a tall met1 pin to its right, with a
# block of every routing layer across the track between them.  The block
# reaches 0.5 um below the track and 1.2 um above it, so the shorter way
# round is underneath.
area = [-1.0, -1.5, 7.5, 5.0]

[[shape]]
layer = "met1"
box = [0.0, 1.6, 1.2, 1.83]
label = "A"

[[shape]]
layer = "met1"
box = [6.0, -0.3, 6.23, 3.9]
label = "A"

[[shape]]
layer = "li1"
box = [2.5, 1.2, 4.5, 2.9]

[[shape]]
layer = "met1"
box = [2.5, 1.2, 4.5, 2.9]

[[shape]]
layer = "met2"
box = [2.5, 1.2, 4.5, 2.9]

[[shape]]
layer = "met3"
box = [2.5, 1.2, 4.5, 2.9]

[[net]]
name = "A"

[expect]
routed = ["A"]
