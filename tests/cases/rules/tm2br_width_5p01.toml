# TM2.bR governs a line of 5.01 um: its neighbour 4.99 um away is too close
script = "wide_metal.py"
status = 1
violations = 1

[[figure]]
line = "TM2.bR TopMetal2: smallest space"
value = 4.99

[[box]]
layer = "TopMetal2"
at = [0.0, 0.0, 80.0, 5.01]

[[box]]
layer = "TopMetal2"
at = [5.0, 10.0, 65.0, 12.0]
