# M1.e does not govern a run of exactly 1 um: the neighbour may keep 0.2 um
script = "wide_metal.py"
status = 0
violations = 0
says = ["M1.e Metal1: no line wider than 0.3 um has a neighbour"]

[[box]]
layer = "Metal1"
at = [0.0, 0.0, 10.0, 0.5]

[[box]]
layer = "Metal1"
at = [2.0, 0.7, 3.0, 0.9]
