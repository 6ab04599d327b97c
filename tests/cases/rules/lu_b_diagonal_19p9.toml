# LU.b on a diagonal: the far corner (15.071, 15.071) lies 14.071 * sqrt(2) = 19.899 um from the ptap's corner (1, 1)
script = "lu_b.py"
status = 0
violations = 0

[[figure]]
line = "largest distance"
value = 19.899

[[box]]
layer = "Activ"
at = [0.0, 0.0, 1.0, 1.0]

[[box]]
layer = "pSD"
at = [-0.1, -0.1, 1.1, 1.1]

[[box]]
layer = "Activ"
at = [3.0, 3.0, 15.071, 15.071]
