# The pins of the under case with the block moved down, 1.2 um below the
# track and 0.5 um above it, so the shorter way round is over the top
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
box = [2.5, 0.5, 4.5, 2.2]

[[shape]]
layer = "met1"
box = [2.5, 0.5, 4.5, 2.2]

[[shape]]
layer = "met2"
box = [2.5, 0.5, 4.5, 2.2]

[[shape]]
layer = "met3"
box = [2.5, 0.5, 4.5, 2.2]

[[net]]
name = "A"

[expect]
routed = ["A"]
