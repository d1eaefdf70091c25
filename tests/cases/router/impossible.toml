# The right pin is shut in by a closed met1 ring and by li1 and met2 plates of
# another net, so no track leaves it
area = [-1.0, -2.0, 9.0, 5.0]

[[shape]]
layer = "met1"
box = [0.0, 0.0, 0.23, 2.0]
label = "A"

[[shape]]
layer = "met1"
box = [5.0, 0.5, 5.23, 1.5]
label = "A"

[[shape]]
layer = "met1"
box = [4.2, -0.5, 4.5, 2.5]

[[shape]]
layer = "met1"
box = [5.8, -0.5, 6.1, 2.5]

[[shape]]
layer = "met1"
box = [4.2, 2.2, 6.1, 2.5]

[[shape]]
layer = "met1"
box = [4.2, -0.5, 6.1, -0.2]

[[shape]]
layer = "li1"
box = [4.0, -0.8, 6.3, 2.8]

[[shape]]
layer = "met2"
box = [4.0, -0.8, 6.3, 2.8]

[[net]]
name = "A"

[expect]
error = "RoutingError"
net = "A"
unconnected = [[5.0, 0.5, 5.23, 1.5]]
