* opamp case for noise.sp: a noiseless follower with 10k in series with VINP
.subckt opamp VINP VINN VOUT EN VDD VSS
RSERIES VINP p 10k
EAMP VOUT VSS p VINN 1e6
.ends
