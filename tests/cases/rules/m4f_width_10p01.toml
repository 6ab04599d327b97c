# M4.f governs a line of 10.01 um: its neighbour 0.59 um away is too close
script = "wide_metal.py"
status = 1
violations = 1

[[figure]]
line = "M4.f Metal4: smallest space"
value = 0.59

[[box]]
layer = "Metal4"
at = [0.0, 0.0, 30.0, 10.01]

[[box]]
layer = "Metal4"
at = [5.0, 10.6, 20.0, 11.1]
