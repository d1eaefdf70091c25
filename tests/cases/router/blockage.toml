# The right pin sits in a met1 cup of another net, open away from the left pin,
# and a met2 plate of that net covers the cup, so the route goes round on met3 or
# through the open side
area = [-1.0, -2.0, 9.0, 5.0]

[[shape]]
layer = "met1"
box = [0.0, 0.0, 0.23, 2.0]
label = "A"

[[shape]]
layer = "met1"
box = [5.0, 0.5, 5.23, 1.5]
label = "A"

# Cup of met1 on the left, top and bottom of the right pin
[[shape]]
layer = "met1"
box = [4.2, -0.5, 4.5, 2.5]

[[shape]]
layer = "met1"
box = [4.2, 2.2, 6.5, 2.5]

[[shape]]
layer = "met1"
box = [4.2, -0.5, 6.5, -0.2]

# met2 plate over the cup
[[shape]]
layer = "met2"
box = [4.0, -0.8, 6.0, 2.8]

[[net]]
name = "A"

[expect]
routed = ["A"]
