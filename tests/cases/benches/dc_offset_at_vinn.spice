* opamp case for dc.sp: +2.5 mV in series with VINN, 50 uA/V from EN and 12 MEG across the supply
.subckt opamp VINP VINN VOUT EN VDD VSS
VOS n VINN dc 2.5m
EAMP VOUT VSS VINP n 1e6
GSUPPLY VDD VSS EN VSS 50u
RLEAK VDD VSS 12MEG
.ends
