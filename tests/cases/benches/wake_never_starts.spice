* opamp case for wake.sp: VOUT follows EN/2 through one RC of 1 s, so it stays near 0 V for the run
.subckt opamp VINP VINN VOUT EN VDD VSS
EHALF target VSS EN VSS 0.5
R1 target n1 1MEG
C1 n1 VSS 1u
EOUT VOUT VSS n1 VSS 1
.ends
