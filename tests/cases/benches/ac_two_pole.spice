* opamp case for ac.sp: the one-pole case with a second pole at its crossover, PM near 45 deg
.subckt opamp VINP VINN VOUT EN VDD VSS
GIN VSS n1 VINP VINN 1m
R1 n1 VSS 1MEG
C1 n1 VSS 10p
EMID n2 VSS n1 VSS 1
R2 n2 n3 1k
C2 n3 VSS 14.1421p
EOUT VOUT VSS n3 VSS 1
.ends
