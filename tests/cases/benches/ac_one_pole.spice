* opamp case for ac.sp: one pole, A0 = gm·R = 60 dB, fu = gm/(2π·C) = 15.92 MHz, PM = 90 deg
.subckt opamp VINP VINN VOUT EN VDD VSS
GIN VSS n1 VINP VINN 1m
R1 n1 VSS 1MEG
C1 n1 VSS 10p
EOUT VOUT VSS n1 VSS 1
.ends
