# a top cell with no shapes: every script cannot judge
script = ["lu_b.py", "wide_metal.py", "guard_ring.py"]
status = 2
says = ["cannot judge", "holds no shapes"]
