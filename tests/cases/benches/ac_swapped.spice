* opamp case for ac.sp: the loaded case with its inputs swapped, so the follower's loop is positive
.subckt opamp VINP VINN VOUT EN VDD VSS
GIN VSS VOUT VINN VINP 1m
ROUT VOUT VSS 1MEG
COUT VOUT VSS 4p
RIN VINN VSS 1MEG
CIN VINN VSS 5p
.ends
