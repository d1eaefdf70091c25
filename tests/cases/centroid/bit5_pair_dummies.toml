# A point-symmetric pair of bit-5 units drawn as dummies in the dac6 grid

rows = 7
columns = 9
weights = [1, 2, 4, 8, 16, 32]
nets = ["N0", "N1", "N2", "N3", "N4", "N5"]

# Unit W and L in um
unit = [2.0, 2.0]

# Positions as (row, column) of the assignment grid, row 0 at the bottom
group = "N5"
dummies = [[6, 1], [0, 7]]

[expect]
fault = "N5 holds 30 units, not 32"
