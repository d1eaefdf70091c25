# A met1 pin on the track at 0.34 um and a met2 pin on the track at 4.6 um,
# above and to the right of it on open ground
area = [-1.0, -1.0, 7.0, 6.0]

[[shape]]
layer = "met1"
box = [0.0, 0.25, 1.2, 0.48]
label = "A"

[[shape]]
layer = "met2"
box = [4.5, 3.0, 4.8, 4.3]
label = "A"

[[net]]
name = "A"

[expect]
routed = ["A"]
