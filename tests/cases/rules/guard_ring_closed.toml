# guard ring closed in Activ and Metal1 around one NMOS, with VSS on its Metal1
script = "guard_ring.py"
status = 0
violations = 0
says = ["Activ and Metal1 closed, tied to VSS, around 1 NMOS gates", "1 of 1 NMOS gates"]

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
at = [0.02, 0.02, 19.98, 0.28]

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
