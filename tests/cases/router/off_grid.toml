# A met1 pin only 0.1 um high, between the met1 tracks at 0 and 0.34 um
area = [-1.0, -1.0, 7.0, 4.0]

[[shape]]
layer = "met1"
box = [0.0, 0.0, 0.23, 2.0]
label = "A"

[[shape]]
layer = "met1"
box = [5.0, 0.05, 6.0, 0.15]
label = "A"

[[net]]
name = "A"

[expect]
error = "ValueError"
match = "net A at met1 \\(5.000, 0.050; 6.000, 0.150\\) is off the grid"
