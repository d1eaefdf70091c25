# Two pins of net A already joined by a drawn met1 strap, and a third pin apart.
# Net B's two pins sit on one strap, so it needs no wire at all.
area = [-1.0, -1.0, 9.0, 6.0]

[[shape]]
layer = "met1"
box = [0.0, 0.0, 0.23, 2.0]
label = "A"

[[shape]]
layer = "met1"
box = [2.0, 0.0, 2.23, 2.0]
label = "A"

[[shape]]
layer = "met1"
box = [0.0, 2.0, 2.23, 2.3]

[[shape]]
layer = "met1"
box = [7.0, 0.0, 7.23, 2.0]
label = "A"

[[shape]]
layer = "met1"
box = [0.0, 4.0, 6.0, 4.3]

[[shape]]
layer = "met1"
box = [0.0, 4.0, 0.5, 4.3]
label = "B"

[[shape]]
layer = "met1"
box = [5.5, 4.0, 6.0, 4.3]
label = "B"

[[net]]
name = "A"

[[net]]
name = "B"

[expect]
routed = ["A", "B"]
