# M1.e governs a run of 1.01 um: the neighbour 0.2 um away is too close
script = "wide_metal.py"
status = 1
violations = 1

[[figure]]
line = "M1.e Metal1: smallest space"
value = 0.2

[[figure]]
line = "M1.e Metal1: smallest space"
after = "over a run of"
value = 1.01

[[box]]
layer = "Metal1"
at = [0.0, 0.0, 10.0, 0.5]

[[box]]
layer = "Metal1"
at = [2.0, 0.7, 3.01, 0.9]
