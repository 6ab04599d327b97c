# M2.e governs a run of 1.01 um: the neighbour 0.22 um away is too close
script = "wide_metal.py"
status = 1
violations = 1

[[figure]]
line = "M2.e Metal2: smallest space"
value = 0.22

[[figure]]
line = "M2.e Metal2: smallest space"
after = "over a run of"
value = 1.01

[[box]]
layer = "Metal2"
at = [0.0, 0.0, 10.0, 0.5]

[[box]]
layer = "Metal2"
at = [2.0, 0.72, 3.01, 0.92]
