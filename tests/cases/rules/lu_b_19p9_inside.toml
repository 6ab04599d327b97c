# LU.b just inside: the far edge of the N+ Activ lies 21.9 - 2.0 = 19.9 um from the ptap
script = "lu_b.py"
status = 0
violations = 0

[[figure]]
line = "largest distance"
value = 19.9

[[box]]
layer = "Activ"
at = [0.0, 0.0, 2.0, 10.0]

[[box]]
layer = "pSD"
at = [-0.1, -0.1, 2.1, 10.1]

[[box]]
layer = "Activ"
at = [4.0, 0.0, 21.9, 10.0]
