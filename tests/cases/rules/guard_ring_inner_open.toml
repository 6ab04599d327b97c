# guard rings nested: the outer one is sound, the inner one drawn for the NMOS has a 1 nm gap in its Metal1
script = "guard_ring.py"
status = 1
violations = 1
says = ["whose Metal1 is not closed"]

[[box]]
layer = "Activ"
at = [-3.0, -3.0, 23.0, -2.7]

[[box]]
layer = "Activ"
at = [-3.0, 14.7, 23.0, 15.0]

[[box]]
layer = "Activ"
at = [-3.0, -2.7, -2.7, 14.7]

[[box]]
layer = "Activ"
at = [22.7, -2.7, 23.0, 14.7]

[[box]]
layer = "pSD"
at = [-3.1, -3.1, 23.1, -2.6]

[[box]]
layer = "pSD"
at = [-3.1, 14.6, 23.1, 15.1]

[[box]]
layer = "pSD"
at = [-3.1, -2.6, -2.6, 14.6]

[[box]]
layer = "pSD"
at = [22.6, -2.6, 23.1, 14.6]

[[box]]
layer = "Metal1"
at = [-2.98, -2.98, 22.98, -2.72]

[[box]]
layer = "Metal1"
at = [-2.98, 14.72, 22.98, 14.98]

[[box]]
layer = "Metal1"
at = [-2.98, -2.72, -2.72, 14.72]

[[box]]
layer = "Metal1"
at = [22.72, -2.72, 22.98, 14.72]

[[text]]
layer = "Metal1.text"
string = "VSS"
at = [5.0, -2.85]

[[box]]
layer = "Activ"
at = [0.0, 0.0, 20.0, 0.3]

[[box]]
layer = "Activ"
at = [0.0, 11.7, 20.0, 12.0]

[[box]]
layer = "Activ"
at = [0.0, 0.3, 0.3, 11.7]

[[box]]
layer = "Activ"
at = [19.7, 0.3, 20.0, 11.7]

[[box]]
layer = "pSD"
at = [-0.1, -0.1, 20.1, 0.4]

[[box]]
layer = "pSD"
at = [-0.1, 11.6, 20.1, 12.1]

[[box]]
layer = "pSD"
at = [-0.1, 0.4, 0.4, 11.6]

[[box]]
layer = "pSD"
at = [19.6, 0.4, 20.1, 11.6]

[[box]]
layer = "Metal1"
at = [0.02, 0.02, 10.0, 0.28]

[[box]]
layer = "Metal1"
at = [10.001, 0.02, 19.98, 0.28]

[[box]]
layer = "Metal1"
at = [0.02, 11.72, 19.98, 11.98]

[[box]]
layer = "Metal1"
at = [0.02, 0.28, 0.28, 11.72]

[[box]]
layer = "Metal1"
at = [19.72, 0.28, 19.98, 11.72]

[[box]]
layer = "Activ"
at = [5.0, 4.0, 15.0, 8.0]

[[box]]
layer = "GatPoly"
at = [9.5, 3.5, 10.5, 8.5]

[[text]]
layer = "Metal1.text"
string = "VSS"
at = [5.0, 0.15]
