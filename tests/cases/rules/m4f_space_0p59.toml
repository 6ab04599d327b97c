# M4.f past its space: a 12 um line and a neighbour 0.59 um away over a run of 15 um (M4.e holds)
script = "wide_metal.py"
status = 1
violations = 1
says = ["M4.f violation: Metal4 space 0.590 um"]

[[figure]]
line = "M4.f Metal4: smallest space"
value = 0.59

[[figure]]
line = "M4.e Metal4: smallest space"
value = 0.59

[[box]]
layer = "Metal4"
at = [0.0, 0.0, 30.0, 12.0]

[[box]]
layer = "Metal4"
at = [5.0, 12.59, 20.0, 13.09]
