# M1.f does not govern a run of exactly 10 um: the neighbour may keep 0.59 um
script = "wide_metal.py"
status = 0
violations = 0
says = ["M1.f Metal1: no line wider than 10 um has a neighbour"]

[[box]]
layer = "Metal1"
at = [0.0, 0.0, 30.0, 12.0]

[[box]]
layer = "Metal1"
at = [5.0, 12.59, 15.0, 13.09]
