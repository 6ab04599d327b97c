# a GDS of garbage bytes: every script cannot judge
script = ["lu_b.py", "wide_metal.py", "guard_ring.py"]
status = 2
says = ["cannot judge", "is not a readable GDS"]
gds = "garbled"
