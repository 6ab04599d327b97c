# M1.f past its space: a 12 um line and a neighbour 0.59 um away over a run of 15 um (M1.e holds)
script = "wide_metal.py"
status = 1
violations = 1
says = ["M1.f violation: Metal1 space 0.590 um"]

[[figure]]
line = "M1.f Metal1: smallest space"
value = 0.59

[[figure]]
line = "M1.e Metal1: smallest space"
value = 0.59

[[box]]
layer = "Metal1"
at = [0.0, 0.0, 30.0, 12.0]

[[box]]
layer = "Metal1"
at = [5.0, 12.59, 20.0, 13.09]
