# A pin on met4, which the router does not use
area = [-1.0, -1.0, 7.0, 4.0]

[[shape]]
layer = "met1"
box = [0.0, 0.0, 0.23, 2.0]

[[net]]
name = "A"
pins = [
    {layer = "met1", box = [0.0, 0.0, 0.23, 2.0]},
    {layer = "met4", box = [5.0, 0.0, 6.0, 2.0]},
]

[expect]
error = "ValueError"
match = "pin of net A is on 'met4', which is not a routing layer"
