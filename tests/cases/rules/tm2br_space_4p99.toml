# TM2.bR past its space: a 6 um line and a neighbour 4.99 um away over a run of 60 um
script = "wide_metal.py"
status = 1
violations = 1
says = ["TM2.bR violation: TopMetal2 space 4.990 um"]

[[figure]]
line = "TM2.bR TopMetal2: smallest space"
value = 4.99

[[box]]
layer = "TopMetal2"
at = [0.0, 0.0, 80.0, 6.0]

[[box]]
layer = "TopMetal2"
at = [5.0, 10.99, 65.0, 12.99]
