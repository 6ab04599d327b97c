# TM2.bR governs a run of 50.01 um: the neighbour 4.99 um away is too close
script = "wide_metal.py"
status = 1
violations = 1

[[figure]]
line = "TM2.bR TopMetal2: smallest space"
value = 4.99

[[figure]]
line = "TM2.bR TopMetal2: smallest space"
after = "over a run of"
value = 50.01

[[box]]
layer = "TopMetal2"
at = [0.0, 0.0, 80.0, 6.0]

[[box]]
layer = "TopMetal2"
at = [5.0, 10.99, 55.01, 12.99]
