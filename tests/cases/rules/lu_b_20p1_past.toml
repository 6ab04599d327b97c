# LU.b just past: the far edge of the N+ Activ lies 22.1 - 2.0 = 20.1 um from the ptap
script = "lu_b.py"
status = 1
violations = 1
says = ["lies 20.100 um from the nearest substrate tie"]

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
