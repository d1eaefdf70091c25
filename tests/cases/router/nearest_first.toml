# Three pads of one net in a row, the middle one 2 um from the left and the
# right one 8 um.  The tree grows to the nearest pin not yet reached, so the
# wire takes the same metal however the pins are listed.
area = [-1.0, -1.0, 10.0, 3.0]

[[shape]]
layer = "met1"
box = [0.0, 0.0, 0.23, 2.0]

[[shape]]
layer = "met1"
box = [2.0, 0.0, 2.23, 2.0]

[[shape]]
layer = "met1"
box = [8.0, 0.0, 8.23, 2.0]

[[net]]
name = "A"
pins = [
    {layer = "met1", box = [0.0, 0.0, 0.23, 2.0]},
    {layer = "met1", box = [8.0, 0.0, 8.23, 2.0]},
    {layer = "met1", box = [2.0, 0.0, 2.23, 2.0]},
]

[expect]
routed = ["A"]
