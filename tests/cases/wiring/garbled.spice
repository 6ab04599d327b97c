* hand-written extracted netlist whose second capacitor has a garbled value
.subckt opamp VDD VSS
Cw1 n1 VSS 1f
C2 n1 mir 1.5e-1x5
.ends
