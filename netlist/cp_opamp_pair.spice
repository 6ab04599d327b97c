* cp_opamp_pair: written by echpole build from echpole/src/layout/cells/pair.rs; do not edit
* sized from signoff/chargepump.limits.toml for CL 0.6211 pF and a UGF limit of 20 MHz
.subckt cp_opamp_pair D1 D2 G1 G2 S VSS
XM1 D1 G1 S VSS sg13_lv_nmos w=20u l=2u ng=8
XM2 D2 G2 S VSS sg13_lv_nmos w=20u l=2u ng=8
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=2u ng=1
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=2u ng=1
XMD3 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=2u ng=1
XMD4 VSS VSS VSS VSS sg13_lv_nmos w=2.5u l=2u ng=1
.ends
