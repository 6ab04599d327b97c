* opamp case for psrr.sp: VDD through a high-pass of 1 pF and 100k, in series with VINP
.subckt opamp VINP VINN VOUT EN VDD VSS
CTOP VDD tap 1p
RBOTTOM tap VSS 100k
ESUPPLY p VINP tap VSS 1
EAMP VOUT VSS p VINN 1e6
.ends
