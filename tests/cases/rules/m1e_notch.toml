# M1.e inside one shape: a U of a 0.5 um bar and a 0.29 um arm, 0.21 um apart over 9.5 um from the 0.5 um post
script = "wide_metal.py"
status = 1
violations = 1

[[figure]]
line = "M1.e Metal1: smallest space"
value = 0.21

[[figure]]
line = "M1.e Metal1: smallest space"
after = "over a run of"
value = 9.5

[[box]]
layer = "Metal1"
at = [0.0, 0.0, 10.0, 0.5]

[[box]]
layer = "Metal1"
at = [0.0, 0.0, 0.5, 1.0]

[[box]]
layer = "Metal1"
at = [0.0, 0.71, 10.0, 1.0]
