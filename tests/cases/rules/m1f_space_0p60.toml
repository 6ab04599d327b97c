# M1.f at its space: a 12 um line and a neighbour 0.6 um away over a run of 15 um
script = "wide_metal.py"
status = 0
violations = 0

[[figure]]
line = "M1.f Metal1: smallest space"
value = 0.6

[[figure]]
line = "M1.f Metal1: smallest space"
after = "over a run of"
value = 15.0

[[box]]
layer = "Metal1"
at = [0.0, 0.0, 30.0, 12.0]

[[box]]
layer = "Metal1"
at = [5.0, 12.6, 20.0, 13.1]
