# M1.e governs a line of 0.31 um: its neighbour 0.2 um away is too close
script = "wide_metal.py"
status = 1
violations = 1

[[figure]]
line = "M1.e Metal1: smallest space"
value = 0.2

[[box]]
layer = "Metal1"
at = [0.0, 0.0, 10.0, 0.31]

[[box]]
layer = "Metal1"
at = [2.0, 0.51, 7.0, 0.71]
