# M4.f governs a run of 10.01 um: the neighbour 0.59 um away is too close
script = "wide_metal.py"
status = 1
violations = 1

[[figure]]
line = "M4.f Metal4: smallest space"
value = 0.59

[[figure]]
line = "M4.f Metal4: smallest space"
after = "over a run of"
value = 10.01

[[box]]
layer = "Metal4"
at = [0.0, 0.0, 30.0, 12.0]

[[box]]
layer = "Metal4"
at = [5.0, 12.59, 15.01, 13.09]
