* hand-written extracted netlist for the foot resistance: MF at foot__a, 100 ohm to foot__b where
* M5 stands, 50 ohm on to foot__c where both fingers of M7 stand
.subckt opamp VINP VINN VOUT EN VDD VSS
X1 foot__a EN VSS VSS sg13_lv_nmos w=1u l=0.13u
R1 foot__a foot__b 100
R2 foot__b foot__c 50
X2 tail nbias foot__b VSS sg13_lv_nmos w=2.5u l=2u
X3 VOUT nbias foot__c VSS sg13_lv_nmos w=2.5u l=8u
X4 foot__c nbias VOUT VSS sg13_lv_nmos w=2.5u l=8u
Cw1 foot__b VSS 1f
.ends
