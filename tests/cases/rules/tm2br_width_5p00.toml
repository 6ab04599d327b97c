# TM2.bR does not govern a line of exactly 5 um: its neighbour may keep 4.99 um
script = "wide_metal.py"
status = 0
violations = 0
says = ["TM2.bR TopMetal2: no line wider than 5 um"]

[[box]]
layer = "TopMetal2"
at = [0.0, 0.0, 80.0, 5.0]

[[box]]
layer = "TopMetal2"
at = [5.0, 9.99, 65.0, 11.99]
