# M1.f does not govern a line of exactly 10 um: its neighbour may keep 0.59 um
script = "wide_metal.py"
status = 0
violations = 0
says = ["M1.f Metal1: no line wider than 10 um"]

[[box]]
layer = "Metal1"
at = [0.0, 0.0, 30.0, 10.0]

[[box]]
layer = "Metal1"
at = [5.0, 10.59, 20.0, 11.09]
