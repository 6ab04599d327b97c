# M2.e does not govern a run of exactly 1 um: the neighbour may keep 0.22 um
script = "wide_metal.py"
status = 0
violations = 0
says = ["M2.e Metal2: no line wider than 0.39 um has a neighbour"]

[[box]]
layer = "Metal2"
at = [0.0, 0.0, 10.0, 0.5]

[[box]]
layer = "Metal2"
at = [2.0, 0.72, 3.0, 0.92]
