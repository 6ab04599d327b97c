* opamp case for wake.sp: the settling case less a slow drift of 60 mV that the operating point
* does not see, so VOUT enters the band near 600 ns and leaves it again before the run ends
.subckt opamp VINP VINN VOUT EN VDD VSS
EHALF target VSS EN VSS 0.5
R1 target n1 100k
C1 n1 VSS 1p
CSTEP EN step 1u
RSTEP step VSS 1MEG
EDRIFT source VSS step VSS 0.05
RDRIFT source drift 10k
CDRIFT drift VSS 1n
EOUT VOUT VSS n1 drift 1
.ends
