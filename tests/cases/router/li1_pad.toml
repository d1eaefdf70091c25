# A li1 pin between the li1 columns at 0.34 and 0.68 um, crossed only by the
# track at 0.34 um, and a met1 pin on the same track 2.4 um to the right.  The
# route leaves the li1 pin by a stub and rises to met1 through an mcon.
area = [-1.0, -1.0, 5.0, 2.0]

[[shape]]
layer = "li1"
box = [0.4, 0.1, 0.57, 0.6]
label = "A"

[[shape]]
layer = "met1"
box = [3.0, 0.25, 4.2, 0.48]
label = "A"

[[net]]
name = "A"

[expect]
routed = ["A"]
