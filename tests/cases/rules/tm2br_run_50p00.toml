# TM2.bR does not govern a run of exactly 50 um: the neighbour may keep 4.99 um
script = "wide_metal.py"
status = 0
violations = 0
says = ["TM2.bR TopMetal2: no line wider than 5 um has a neighbour"]

[[box]]
layer = "TopMetal2"
at = [0.0, 0.0, 80.0, 6.0]

[[box]]
layer = "TopMetal2"
at = [5.0, 10.99, 55.0, 12.99]
