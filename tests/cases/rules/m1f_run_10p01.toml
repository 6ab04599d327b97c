# M1.f governs a run of 10.01 um: the neighbour 0.59 um away is too close
script = "wide_metal.py"
status = 1
violations = 1

[[figure]]
line = "M1.f Metal1: smallest space"
value = 0.59

[[figure]]
line = "M1.f Metal1: smallest space"
after = "over a run of"
value = 10.01

[[box]]
layer = "Metal1"
at = [0.0, 0.0, 30.0, 12.0]

[[box]]
layer = "Metal1"
at = [5.0, 12.59, 15.01, 13.09]
