# LU.b with a ptap and no N+ Activ: nothing to measure, said so
script = "lu_b.py"
status = 0
violations = 0
says = ["no N+ Activ outside an n-well"]

[[box]]
layer = "Activ"
at = [0.0, 0.0, 2.0, 10.0]

[[box]]
layer = "pSD"
at = [-0.1, -0.1, 2.1, 10.1]
