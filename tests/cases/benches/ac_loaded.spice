* opamp case for ac.sp: gm drives VOUT directly, and VINN loads it with as much R and C again
.subckt opamp VINP VINN VOUT EN VDD VSS
GIN VSS VOUT VINP VINN 1m
ROUT VOUT VSS 1MEG
COUT VOUT VSS 4p
RIN VINN VSS 1MEG
CIN VINN VSS 5p
.ends
