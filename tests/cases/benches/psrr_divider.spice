* opamp case for psrr.sp: 1/100 of VDD in series with VINP, so VOUT carries VDD at -40 dB
.subckt opamp VINP VINN VOUT EN VDD VSS
RTOP VDD tap 99k
RBOTTOM tap VSS 1k
ESUPPLY p VINP tap VSS 1
EAMP VOUT VSS p VINN 1e6
.ends
