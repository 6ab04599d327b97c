* opamp case for noise.sp: 10k in series with VINP, and 40k at VINN with 4 pF to VSS, whose
* noise rolls off above 995 kHz
.subckt opamp VINP VINN VOUT EN VDD VSS
RSERIES VINP p 10k
RFEEDBACK VINN n 40k
CFEEDBACK n VSS 4p
EAMP VOUT VSS p n 1e6
.ends
