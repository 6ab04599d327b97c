# M1.e does not govern a line of exactly 0.3 um: its neighbour may keep 0.2 um (M1.b)
script = "wide_metal.py"
status = 0
violations = 0
says = ["M1.e Metal1: no line wider than 0.3 um"]

[[box]]
layer = "Metal1"
at = [0.0, 0.0, 10.0, 0.3]

[[box]]
layer = "Metal1"
at = [2.0, 0.5, 7.0, 0.7]
