# M2.e governs a line of 0.40 um: its neighbour 0.22 um away is too close
script = "wide_metal.py"
status = 1
violations = 1

[[figure]]
line = "M2.e Metal2: smallest space"
value = 0.22

[[box]]
layer = "Metal2"
at = [0.0, 0.0, 10.0, 0.4]

[[box]]
layer = "Metal2"
at = [2.0, 0.62, 7.0, 0.82]
