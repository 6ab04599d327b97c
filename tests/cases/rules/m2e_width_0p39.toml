# M2.e does not govern a line of exactly 0.39 um: its neighbour may keep 0.22 um (Mn.b)
script = "wide_metal.py"
status = 0
violations = 0
says = ["M2.e Metal2: no line wider than 0.39 um"]

[[box]]
layer = "Metal2"
at = [0.0, 0.0, 10.0, 0.39]

[[box]]
layer = "Metal2"
at = [2.0, 0.61, 7.0, 0.81]
