# Two nets whose pins cross, A left to right and B bottom to top
area = [-1.0, -1.0, 9.0, 9.0]

[[shape]]
layer = "met1"
box = [0.0, 3.5, 0.23, 4.5]
label = "A"

[[shape]]
layer = "met1"
box = [7.5, 3.5, 7.73, 4.5]
label = "A"

[[shape]]
layer = "met2"
box = [3.5, 0.0, 4.0, 0.3]
label = "B"

[[shape]]
layer = "met2"
box = [3.5, 7.5, 4.0, 7.8]
label = "B"

[[net]]
name = "A"

[[net]]
name = "B"

[expect]
routed = ["A", "B"]
