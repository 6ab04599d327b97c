# TM2.bR at its space: a 6 um line and a neighbour 5 um away over a run of 60 um
script = "wide_metal.py"
status = 0
violations = 0

[[figure]]
line = "TM2.bR TopMetal2: smallest space"
value = 5.0

[[figure]]
line = "TM2.bR TopMetal2: smallest space"
after = "over a run of"
value = 60.0

[[box]]
layer = "TopMetal2"
at = [0.0, 0.0, 80.0, 6.0]

[[box]]
layer = "TopMetal2"
at = [5.0, 11.0, 65.0, 13.0]
