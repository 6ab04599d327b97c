* hand-written extracted netlist for the wiring count: n1 and mir in pieces, with two nets
* whose names only look like n1
.subckt opamp VINP VINN VOUT EN VDD VSS
X0 VOUT n1 VDD VDD sg13_lv_pmos w=2.5u l=0.5u
R0 n1 n1__a_10_20n1 12.5
Cw0 n1 VSS 1e-15
Cw1 mir__a_5_5t0 n1__a_10_20n1 2.5f
Cw2 n1__a_10_20n1 n1__a_10_20t0 0.25fF
Cw3 n1__a_10_20t0
+ EN 40e-18
Cw4 mir VDD 5e-16
Cw5 n10 VSS 7e-15
Cw6 xbias_n1__a_1_1n0 VSS 9e-15
.ends
