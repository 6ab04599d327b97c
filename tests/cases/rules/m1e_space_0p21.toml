# M1.e past its space: a 0.5 um line and a neighbour 0.21 um away over a run of 5 um
script = "wide_metal.py"
status = 1
violations = 1
says = ["M1.e violation: Metal1 space 0.210 um"]

[[figure]]
line = "M1.e Metal1: smallest space"
value = 0.21

[[figure]]
line = "M1.e Metal1: smallest space"
after = "over a run of"
value = 5.0

[[box]]
layer = "Metal1"
at = [0.0, 0.0, 10.0, 0.5]

[[box]]
layer = "Metal1"
at = [2.0, 0.71, 7.0, 0.91]
