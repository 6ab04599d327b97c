# a GDS whose top cell is not the one named: every script cannot judge
script = ["lu_b.py", "wide_metal.py", "guard_ring.py"]
status = 2
says = ["cannot judge", "has no cell opamp"]
cell = "case"
top = "opamp"

[[box]]
layer = "Activ"
at = [5.0, 4.0, 15.0, 8.0]

[[box]]
layer = "GatPoly"
at = [9.5, 3.5, 10.5, 8.5]
