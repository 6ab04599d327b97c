# LU.b leaves out N+ Activ in an n-well: the Activ runs to 25 um but leaves the NWell's edge at 21.9 um, 19.9 um from the ptap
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
at = [4.0, 0.0, 25.0, 10.0]

[[box]]
layer = "NWell"
at = [21.9, -1.0, 30.0, 11.0]
