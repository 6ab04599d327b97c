# LU.b on a diagonal: the far corner (15.213, 15.213) lies 14.213 * sqrt(2) = 20.100 um from the ptap's corner (1, 1)
script = "lu_b.py"
status = 1
violations = 1

[[figure]]
line = "largest distance"
value = 20.1

[[box]]
layer = "Activ"
at = [0.0, 0.0, 1.0, 1.0]

[[box]]
layer = "pSD"
at = [-0.1, -0.1, 1.1, 1.1]

[[box]]
layer = "Activ"
at = [3.0, 3.0, 15.213, 15.213]
