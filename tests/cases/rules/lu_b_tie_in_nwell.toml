# LU.b takes no tie from an n-well: the pSD Activ in the NWell near the far end does not count, which leaves 20.1 um to the ptap
script = "lu_b.py"
status = 1
violations = 1

[[figure]]
line = "largest distance"
value = 20.1

[[box]]
layer = "Activ"
at = [0.0, 0.0, 2.0, 10.0]

[[box]]
layer = "pSD"
at = [-0.1, -0.1, 2.1, 10.1]

[[box]]
layer = "Activ"
at = [4.0, 0.0, 22.1, 10.0]

[[box]]
layer = "Activ"
at = [18.0, 12.0, 20.0, 14.0]

[[box]]
layer = "pSD"
at = [17.9, 11.9, 20.1, 14.1]

[[box]]
layer = "NWell"
at = [17.0, 11.5, 21.0, 15.0]
