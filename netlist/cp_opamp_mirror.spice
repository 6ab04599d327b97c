* cp_opamp_mirror: written by echpole build from echpole/src/layout/cells/mirror.rs; do not edit
* sized from signoff/chargepump.limits.toml for CL 0.6211 pF and a UGF limit of 20 MHz
.subckt cp_opamp_mirror D3 D4 EN VDD VSS
XM3 D3 D3 VDD VDD sg13_lv_pmos w=20u l=0.5u ng=8
XM4 D4 D3 VDD VDD sg13_lv_pmos w=20u l=0.5u ng=8
XMD1 VDD VDD VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1
XMD2 VDD VDD VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1
XMP2 D3 EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
.ends
