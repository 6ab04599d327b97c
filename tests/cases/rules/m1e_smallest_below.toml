# M1.e reports the smaller of two spaces: 0.30 um above the line (drawn first) and 0.25 um below
script = "wide_metal.py"
status = 0
violations = 0

[[figure]]
line = "M1.e Metal1: smallest space"
value = 0.25

[[box]]
layer = "Metal1"
at = [2.0, 0.8, 7.0, 1.0]

[[box]]
layer = "Metal1"
at = [0.0, 0.0, 10.0, 0.5]

[[box]]
layer = "Metal1"
at = [2.0, -0.45, 7.0, -0.25]
