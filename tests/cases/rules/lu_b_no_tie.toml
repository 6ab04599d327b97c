# LU.b with N+ Activ and no substrate tie at all
script = "lu_b.py"
status = 1
violations = 1
says = ["has no substrate tie"]

[[box]]
layer = "Activ"
at = [4.0, 0.0, 10.0, 10.0]
