# no GDS at the path given: every script cannot judge
script = ["lu_b.py", "wide_metal.py", "guard_ring.py"]
status = 2
says = ["cannot judge", "no GDS at"]
gds = "missing"
