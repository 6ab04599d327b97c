# M2.e past its space: a 0.5 um line and a neighbour 0.23 um away over a run of 5 um
script = "wide_metal.py"
status = 1
violations = 1
says = ["M2.e violation: Metal2 space 0.230 um"]

[[figure]]
line = "M2.e Metal2: smallest space"
value = 0.23

[[box]]
layer = "Metal2"
at = [0.0, 0.0, 10.0, 0.5]

[[box]]
layer = "Metal2"
at = [2.0, 0.73, 7.0, 0.93]
