* opamp case for wake.sp: VOUT follows EN/2 through one RC of 100 ns, so it settles 460.5 ns after EN
.subckt opamp VINP VINN VOUT EN VDD VSS
EHALF target VSS EN VSS 0.5
R1 target n1 100k
C1 n1 VSS 1p
EOUT VOUT VSS n1 VSS 1
.ends
