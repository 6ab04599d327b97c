# M5.e at its space: a 0.5 um line and a neighbour 0.24 um away over a run of 5 um
script = "wide_metal.py"
status = 0
violations = 0

[[figure]]
line = "M5.e Metal5: smallest space"
value = 0.24

[[figure]]
line = "M5.e Metal5: smallest space"
after = "over a run of"
value = 5.0

[[box]]
layer = "Metal5"
at = [0.0, 0.0, 10.0, 0.5]

[[box]]
layer = "Metal5"
at = [2.0, 0.74, 7.0, 0.94]
