* opamp case for dc.sp: +1.5 mV in series with VINP, 50 uA/V from EN and 12 MEG across the supply
.subckt opamp VINP VINN VOUT EN VDD VSS
VOS p VINP dc 1.5m
EAMP VOUT VSS p VINN 1e6
GSUPPLY VDD VSS EN VSS 50u
RLEAK VDD VSS 12MEG
.ends
