# LU.b counts the gate area: GatPoly over the last 0.6 um leaves the Activ's far edge 22.1 - 2.0 = 20.1 um from the ptap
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
layer = "GatPoly"
at = [21.5, -0.5, 22.1, 10.5]
