# LU.b picks the farther of two pieces: 12 um on the left (drawn first), 15 um on the right
script = "lu_b.py"
status = 0
violations = 0

[[figure]]
line = "largest distance"
value = 15.0

[[figure]]
line = "largest distance"
after = "at ("
value = 16.0

[[box]]
layer = "Activ"
at = [-12.0, 0.0, -2.0, 10.0]

[[box]]
layer = "Activ"
at = [0.0, 0.0, 1.0, 10.0]

[[box]]
layer = "pSD"
at = [-0.1, -0.1, 1.1, 10.1]

[[box]]
layer = "Activ"
at = [3.0, 0.0, 16.0, 10.0]
